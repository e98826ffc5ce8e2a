# ibar-frontcells

Analog primitives in SKY130 for detector front ends, and the charge-sensitive front end that is built from them. Every cell is drawn by a Python generator that writes Magic Tcl, which places devices with the PDK's own device generators (`sky130::*_draw`) and routes them in metal. The same generator writes a SPICE schematic of the cell from its parameters alone, so layout-versus-schematic compares two independent views.

The library holds differential pairs, cascoded current mirrors and MiM capacitor arrays, each inside its own cell guard ring.

| cell | kind | device | style | sizes (um) |
|---|---|---|---|---|
| fc_pair_id_nfet_w2_l1_f4 | differential pair | nfet_01v8 | interdigitated, one row, a dummy at each end | W 2, L 1, 4 fingers a side |
| fc_pair_cc_nfet_w2_l1_f4 | differential pair | nfet_01v8 | common-centroid, ABBA over BAAB, a dummy at each row end | W 2, L 1, 4 fingers a side |
| fc_pair_id_pfet_w2_l1_f4 | differential pair | pfet_01v8 | interdigitated, in an n-well with an N-tap ring | W 2, L 1, 4 fingers a side |
| fc_pair_cc_pfet_w2_l1_f4 | differential pair | pfet_01v8 | common-centroid, in an n-well with an N-tap ring | W 2, L 1, 4 fingers a side |
| fc_mirror_cc_pfet_w2_l2_1to10 | cascoded mirror 1:10 | pfet_01v8 | common-centroid, in an n-well with an N-tap ring | unit W 2, L 2; cascode W 2, L 0.5 |
| fc_mirror_cc_nfet_w2_l2_1to4 | cascoded mirror 1:4 | nfet_01v8 | common-centroid | unit W 2, L 2; cascode W 2, L 0.5 |
| fc_mirror_id_nfet_w2_l2_1to1 | cascoded mirror 1:1 | nfet_01v8 | interdigitated | unit W 2, L 2; cascode W 2, L 0.5 |
| fc_mirror_id_nfet_w3p15_l2_1to5 | cascoded mirror 1:5 | nfet_01v8 | interdigitated | unit W 3.15, L 2; cascode W 3.15, L 0.5 |
| fc_mirror_cc_pfet_w10p45_l2_2to1 | cascoded mirror 2:1 | pfet_01v8 | common-centroid, in an n-well with an N-tap ring | unit W 10.45, L 2; cascode W 10.45, L 0.5 |
| fc_mirror_cc_pfet_w2_l2_6to1 | cascoded mirror 6:1 | pfet_01v8 | common-centroid, in an n-well with an N-tap ring | unit W 2, L 2; cascode W 2, L 0.5 |
| fc_capbank_cf4_b1_b2_inj1 | MiM array for the front end | cap_mim_m3_1 | CF0 4 units, B0 1, B1 2, INJ 1, one ring of dummy units | unit 4.3 x 4.3 |
| fc_capbank_b1_b2_b4 | binary MiM array | cap_mim_m3_1 | B0 1 unit, B1 2, B2 4, one ring of dummy units | unit 4.3 x 4.3 |
| fc_capbank_cf8_b1_b2_inj2 | MiM array of the CSA | cap_mim_m3_1 | CF0 8 units, B0 1, B1 2, INJ 2, one ring of dummy units | unit 3.02 x 3.02 |

The 1:5, 2:1 and 6:1 mirrors are the bias mirrors of the charge-sensitive amplifier, and fc_capbank_cf8_b1_b2_inj2 holds its feedback and injection capacitors (TOP on IN, CF0 on OUT, B0 and B1 on the bank switches, INJ on the test-pulse pin, DUM on VSS). The CSA is sized with these cells, so their parameters change only together with the sizing.

| port | direction | function |
|---|---|---|
| DA, DB | inout | pair drains |
| GA, GB | input | pair gates |
| S | inout | common source of a pair |
| IN | input | mirror input, the drains of the input-side cascodes |
| OUT | output | mirror output, the drains of the output-side cascodes |
| G | input | gates of the mirror units, not tied to IN inside the cell |
| VC | input | gates of the mirror cascodes |
| TOP | inout | every top plate of an array |
| CF0, B0, B1, B2, INJ | inout | bottom plates of one group of an array |
| DUM | inout | the dummy units of an array |
| VDD | supply | N-tap ring, n-well and body of a pfet cell (pfet cells only) |
| VSS | supply | P-tap ring and substrate, body of an nfet cell |

An nfet cell sits in a P-tap ring on VSS, which is also the body of its devices. A pfet cell sits in an N-tap ring on VDD (its body) inside a P-tap ring on VSS. Dummy transistors have gate, source and drain on the body net. Where the ring alone would leave a diffusion beyond Magic's latch-up distance from a tap, every gap between two fingers takes a tap column. Device lengths stop at 20.2 um, the longest that the simulated models bin. The parameters of the library are in `frontcells/layout/library.toml`, and the primitives note in `doc/` describes the generators and gives their figures.

## Charge-sensitive amplifier

fc_csa is one channel of the front end: an nfet input device with a cascode on its drain, a folded cascode into a cascoded output sink, a continuous pfet reset from OUT to IN, an input sink that sets the reset's current, a 2-bit bank of feedback capacitors and an injection capacitor for test pulses. Its schematic is `xschem/fc_csa.sch` with the symbol `xschem/fc_csa.sym`, drawn from kit devices and library cells only, and `make netlist` writes its netlist with xschem in batch into `build/spice/fc_csa.spice` (committed as `views/spice/fc_csa.spice`). The design note `doc/csa.md` describes the circuit and its bias and gives the figures of the benches. The signal charge is positive (hole collection), so OUT steps down.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| IN | input | detector node |
| OUT | output | CSA output, falls by Q/Cf from its baseline |
| TP | input | test-pulse step into the injection capacitor (2 MiM units, about 40 fF) |
| TRIM0, TRIM1 | input | gain trim code, 1.8 V logic |
| IREF | input | 5 uA reference current, drawn from VDD into the pin |

Start-up is slow: after power-up or a supply interruption the gate filters' capacitors charge through pseudo-resistors that pass very little current in that direction, so the channel stays far from its operating point, at a fraction of its supply current, for far longer than the supply ramp, and no start-up time is specified (CSA design note, section Bias).

The CSA has no layout yet, so signoff judges every row of the front-end specification on the schematic netlist (the items ROW/schematic), and each row stays on the pending list until the extracted block meets it.

| bench | deck or command | figures |
|---|---|---|
| noise | `benches/csa_noise.sp`, post `frontcells.measure.noise` | enc_e at the worst code, each code's ENC and the terms by device group |
| noise_tran | `frontcells.measure.noise_tran` | enc_ratio, the ENC of a transient with trnoise sources fitted to the .noise spectrum over the spectral ENC |
| agreement | `benches/csa_noise.sp`, post `frontcells.measure.agreement` | the simulated ENC over the sizing code's for the same currents, Cd and code |
| step | `benches/csa_step.sp` | rise_ns at every code |
| supply | `benches/csa_supply.sp` | current_ua, VDD plus IREF |
| leakage | `benches/csa_leakage.sp` | shift_mv of OUT between no leakage and ileak |
| loop | `frontcells.measure.loop` | phase_margin_deg, the loop broken at M1's gate by double injection, every code, Cd of 2, 5 and 10 pF, two loads |
| region | `benches/csa_region.sp`, post `frontcells.measure.region` | saturation margins, fold node, baseline, room below it, bank-switch resistance, each code's Cf |

## Input-device sizing

The front end's input device, its cascode, the input sink, the reset and the feedback capacitors are sized by `frontcells/sizing/` with the EKV method of the reference slides (Microelectronics for Radiation Detectors, "Input Transistor in CMOS" to "Discharge Network (Reset)"). Its model parameters come from short ngspice runs of the kit at the ten locked corners and are committed as `frontcells/sizing/kit_params.json`.

| command | writes |
|---|---|
| `make sizing-params` | `frontcells/sizing/kit_params.json`, the kit parameters (minutes; not run by CI) |
| `make sizing` | `doc/sizing.md` with its plot, and `frontcells/sizing/csa_point.toml`, the operating point that the CSA schematic reads |
| `make sizing-benchmark` | `frontcells/sizing/benchmark.toml`, the time of the M1 sweep |

CI runs `make sizing` and fails when the committed note or operating point differs from the fresh one.

## Set-up

Two commands, run from the top of the repository:

```
make        # builds every layout and netlist from source, then runs sign-off on each configuration
make test   # runs the tests that CI runs
```

`.ci/run` is what CI runs in a fresh clone. It installs the Debian and Python packages that the project uses, runs `make test`, writes the sizing note again (`make sizing`) and compares it with the committed one, builds every layout from source, netlists the block schematics (`make netlist`), runs the layout rule check (`make rules`, guard rings and dummies, which DRC and LVS do not see), runs `signoff run` on every configuration under `signoff/`, and prints `signoff/pending`.

## Tools

| tool | used for | on the chip machine |
|---|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, LEF, specification rows, committed views | 1.6c |
| Magic | device generators, layout, GDS and LEF output | 8.3.629 |
| Netgen, KLayout | called by signoff for LVS and DRC | 1.5.321, 0.30.8 |
| ngspice | benches | 45 |
| xschem | symbols of the cells, and the netlists of the block schematics in batch | 3.4.7 |
| sky130A under `$PDK_ROOT` | models, Magic technology and device generators | /opt/pdk |
| Python 3.11 | generators, the layout rule check and tests (numpy, scipy, pandas, matplotlib, jinja2, klayout, pytest) | 3.11.7 |

The EDA tools and the PDK are used as they are installed on the chip machine, because Debian serves no Magic package here and the project needs these versions. `.ci/run` stops with a clear message when one is missing. The Python packages are installed from PyPI by `pip install -e '.[test]'`.

Only a last line of `SIGNOFF PASS` from `signoff run` means that a configuration is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which CI prints, and it is not a sign-off.

## Sign-off

| configuration | cells | specification |
|---|---|---|
| signoff/primitives.toml | the primitive library | signoff/primitives.limits.toml |
| signoff/frontend.toml | fc_csa | signoff/frontend.limits.toml |

The limits files are copies of the locked specification and are never edited. The committed views in `views/` (SPICE schematics, LEF abstracts and xschem symbols) must equal the built ones. After a change to a generator, run `make views` and commit the result.

## Repository

| folder | contents |
|---|---|
| frontcells/ | Python package, with layout/ for the generators, sizing/ for the input-device sizing and measure/ for the post scripts and command benches of the front end |
| xschem/ | block schematics, their symbols and the xschemrc that netlists them |
| signoff/ | sign-off configurations, the locked limits copies and the pending list |
| views/ | committed SPICE schematics, LEF abstracts and xschem symbols of the library, and the netlists of the blocks, written by `make views` |
| benches/ | ngspice testbenches that the sign-off configurations name |
| tests/ | pytest tests, with cases/ for inputs we write and fixtures/ for files from elsewhere |
| doc/ | design notes and the design review table |
