# Charge-sensitive amplifier

fc_csa integrates the charge of one detector channel on a trimmable feedback capacitor and restores its baseline through a continuous reset. The schematic is `xschem/fc_csa.sch`, drawn in xschem from kit devices and cells of the primitive library only, and `make netlist` writes its SPICE netlist in batch. The device sizes come from the operating point of the sizing code (`frontcells/sizing/csa_point.toml`, sizing note). We design for hole collection: the signal charge is positive and flows into IN, and OUT steps down by Q/Cf from its baseline.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| IN | input | detector node |
| OUT | output | CSA output, baseline 0.87 to 1.12 V over the corners, falls with a hole signal |
| TP | input | test-pulse step into the 2-unit injection capacitor, about 1.25 V for 50 fC |
| TRIM0, TRIM1 | input | gain trim code, 1.8 V logic, Cf = 8 + TRIM0 + 2 TRIM1 units |
| IREF | input | 5 uA reference current, drawn from VDD into the pin |

## Signal path

M1 is an nfet with its source on VSS and its gate on IN. The cascode M1c carries M1's whole current and holds M1's drain, so the Miller gain on M1's gate-drain overlap stays near one. M1c folds into the pfet current source M2, and the pfet cascode M3 carries the difference into OUT, where the cascoded sink M4 and M5 takes it away. The open-loop gain is set by the output resistances of the two cascodes.

| device | type | size | current at tt_hot |
|---|---|---|---|
| M1 | nfet_01v8 | 205 fingers of W 10 um, L 0.15 um | 228 uA, gm 5.1 mS |
| M1c | nfet_01v8 | 17 fingers of W 10 um, L 0.15 um | 228 uA |
| M2 | pfet_01v8 | 20 fingers of W 10.45 um, L 2 um | 252 uA |
| M3 | pfet_01v8 | 8 fingers of W 10 um, L 0.5 um | 24 uA |
| M4 (sink cascode) | nfet_01v8 | 8 fingers of W 1.31 um, L 0.5 um | 24 uA |
| M5 (sink) | nfet_01v8 | 4 fingers of W 1.31 um, L 2 um | 24 uA |
| Mb (input sink) | nfet_01v8 | 20 in series of W 0.5 um, L 10 um | 4.76 nA |
| Mf (reset) | pfet_01v8 | W 1 um, L 2.5 um, gate on VSS, n-well on VDD | 4.66 nA |
| CC | cap_mim_m3_1 | 12 by 12 um, OUT to VSS | 0.30 pF |

The reset has its source on OUT and its drain on IN, so at rest it carries Ir = Ib - Is, and the baseline settles one source-gate voltage of the reset above VSS. After a hole signal OUT falls, the reset turns off, and Mb recharges the feedback capacitor at a constant slope until the reset takes over near the baseline. Mb is a series stack because the simulated models bin the devices only up to L 20.2 um, and W 0.5 um keeps it out of the bin whose W 0.42 um instances stop ngspice at the ss corners.

CC on OUT holds the phase margin when OUT sees only the input of the driver. Without it the loop crossed over near 65 MHz at code 3 with a 0.2 pF load and 2 pF of detector, close to the pole of the fold node, and the margin fell to 60 degrees at ss_cold.

## Feedback and trim

The feedback and injection capacitors are one cell of the capbank generator, fc_capbank_cf8_b1_b2_inj2: Cf0 of 8 units, bits of 1 and 2 units and an injection capacitor of 2 units, all of 3.02 um, with their top plates on IN and a ring of dummy units on VSS. Cf is 161 to 221 fF over the codes. Each bit connects the bottom plates of its units to OUT through a transmission gate (nfet W 8 um, pfet W 16 um, L 0.15 um), so no switch touches IN, and a bit that is off ties its plates to VSS. A transmission gate is used because the cold baseline rises to 1.12 V, where a lone nfet of the gate drive available is in weak inversion.

## Bias

The bias takes IREF and no other reference. Every bias gate that the signal path sees is filtered, because a mirror diode's noise reaches the output device multiplied by the mirror ratio (design review, R10 and G1).

- IREF drives the 1:5 nfet mirror XBN, whose output of 25 uA is the reference of the 2:1 pfet mirror XBP. Its units run at a low density (5 uA on W 3.15 um), because XBN's output sits on the gate of the pfet reference, only 0.41 to 0.62 V above VSS.
- M2 is made of the units of XBP (W 10.45 um, L 2 um), so its current is 20 units' worth of the reference. XBP's output of 12.5 uA feeds the diode of the output sink, two fingers of M5's own unit, so M5 carries 25 uA by the ratio of whole units.
- Ib comes from IREF through the 6:1 pfet mirror XBI, whose output of 0.83 uA flows in a reference of 9 parallel units of Mb's own device. Mb's stack of 20 units in series is then 1/180 of it. Ib is 4.68 to 5.09 nA over the corners in the CI run (4.68 to 4.84 nA at the hot corners), above the 4.62 nA that the sizing note takes as nominal, because the stack and the parallel reference are composite devices of one unit but not equal ones.
- M3's gate comes from a diode of M2's length at about five times M2's current density, so the fold node follows M2's saturation voltage over the corners and stays 1.29 to 1.42 V.
- M1c's gate comes from a replica stack of M1 and M1c, so M1's drain sits near its own gate voltage.
- The cascode gates of the mirrors (VCX, VCN, VCP) come from diodes fed from IREF alone. None of them depends on an output of the mirror that it biases, so the bias has no state in which every branch is off.

A gate filter is a pseudo-resistor of two pfet or nfet instances of W 0.55 um and L 20 um in series, with a MOS capacitor of 2.5 to 10 pF on the gate. The pseudo-resistor's gate is driven by a diode-connected replica (W 20 um, L 0.5 um, one to eight fingers) whose source sits on the unfiltered node and which carries about 100 nA. Each filter, run alone with its nodes held at their operating voltages, kept 0.12 to 0.20 Gohm (Mb's gate) up to 0.96 to 3.3 Gohm (M1c's gate) over the ten corners, so the lowest corner frequency is about 0.5 kHz, far below the shaper's band. The resistance must also stay bounded, because the simulator puts a conductance on every junction (gmin). In the first draft a pseudo-resistor with its gate on its source moved the filtered node by up to 200 mV, and with the replica the filtered nodes stay within about 1 mV of their diodes. Start-up is slow. After power-up or a supply interruption the filter capacitors charge through the pseudo-resistors, which pass very little current in that direction. The channel therefore stays far from its operating point, at a fraction of its supply current, for a time far longer than the supply ramp, and its baseline settles later still. The 0.5 kHz corner holds for small signals only, and no start-up time is specified.

## Figures

The figures come from the CI run of commit 7198225 (`signoff run signoff/frontend.toml` in a clean clone on two cores), on the schematic netlist, with capacitors and resistors typical. Each row is met on the schematic and stays open on the pending list until the block is laid out and extracted.

| row | limit | worst | where | range over the corners |
|---|---|---|---|---|
| enc | at most 350 e- | 339.4 e- | ss_hot, code 0 | 297.3 to 339.4 |
| enc_crosscheck | 0.8 to 1.25 | 0.964 | tt_hot | 0.964 and 0.974 |
| rise | at most 60 ns | 33.6 ns | ff_hot, code 0 | 18.0 to 33.6 |
| supply_current | at most 350 uA | 316.0 uA | fs_hot | 313.9 to 316.0 |
| leakage_shift | at most 30 mV | 1.11 mV | ss_hot | 0.82 to 1.11 |

Rows of our own, printed in every run and gating nothing:

| row | bound | worst | where |
|---|---|---|---|
| loop_phase_margin | at least 60 degrees | 69.4 degrees | ss_cold, code 3, Cd 2 pF, 0.2 pF on OUT, crossover 44 MHz |
| csa_sat_margin | at least 0.05 V | 0.053 V | sf_cold |
| csa_fold_window | 1.27 to 1.45 V | 1.292 V | ss_hot (1.292 to 1.416 V) |
| csa_m3_margin | at least 0.1 V | 0.209 V | sf_cold |
| csa_mb_vdsat | at most 0.3 V | 0.167 V | ss_hot |
| csa_baseline | 0.7 to 1.2 V | 1.121 V | sf_cold (0.867 to 1.121 V) |
| csa_out_room | at least 0 V | 0.024 V | fs_hot |
| csa_switch_r | at most 15 kohm | 7.5 kohm | ss_cold |
| csa_cf_error | within 2% | 1.10% | ss_cold |
| csa_gain_ratio | within 1% | -0.30% | ss_cold |
| agreement_cd_2p, _5p, _10p | 1/1.5 to 1.5 | 1.010, 1.013, 1.006 | ss_hot (1.015, 1.018, 1.015 at tt_hot) |
| enc_crosscheck_fit | 0.98 to 1.02 | 0.9996 | tt_cold |
| enc_crosscheck_peak | 0.99 to 1.01 | 1.0002 | tt_hot |

The ENC terms at the worst corner, ss_hot and code 0, from the noise bench's breakdown by device:

| term | e- rms |
|---|---|
| M1 white | 130.1 |
| M1 1/f | 170.5 |
| M1c | 65.4 |
| M2 | 75.3 |
| output sink (M4, M5) | 64.5 |
| Mb | 186.5 |
| reset | 138.7 |
| bias (mirrors, filters, replicas, M3, switches) | 15.6 |
| leakage 2qIs | 29.4 |
| total | 339.4 |

- The four codes lie within 0.5 e- of each other at the hot corners, so the worst code there is nearly a tie.
- M3's margin with OUT at 1.2 V, the highest baseline that the plan allows, is 0.12 to 0.14 V at the cold corners, where the baseline reaches 1.04 to 1.12 V, and -0.004 to 0.021 V at the hot corners, where the baseline is 0.87 to 0.94 V.
- The sizing code gives the same circuit, currents and code within 2% at Cd of 2, 5 and 10 pF. Its M1c term is 2.1 to 4.1 times too small, because it counts only the path of M1c's drain noise through the fold (design review, F1), and its other terms lie within 0.96 to 1.13 of the simulation.
- The step bench's rise at tt_hot lies 0.81 to 0.84 of a single pole at the loop's crossover at cload over the four codes (tests/test_csa_rise.py, run on the committed netlist of the same commit).
- The effective Cf at 1 MHz is 0.4 to 1.1% below the designed one (the units times a lone kit MiM unit of the same run), the size of the reset's charge coupling across Cf, -2.0 fF in the sizing note, which is 1.2% of the smallest Cf.
- The region bench's operating points along its sweep of OUT at ff_hot, fs_hot and tt_cold needed ngspice's transient fallback, which signoff notes. The switch resistance that the sweep reads depends only on OUT, which the post checks against its target.

## Planted fault

The input-branch mirror cut to one fifth (tests/faults/mirror_fifth.patch, M2 from 20 fingers to 4) is aimed at the rise and enc rows. In the CI run both entries were caught on the schematic: rise reached 125 ns or the end of the 400 ns window at every corner, and ENC 514 to 682 e-.

## Run times

`.ci/run` in a fresh clone of commit 7198225 with an empty HOME, held to two cores by `taskset -c 0,1`, took 992 s and passed.

| step | wall time (s) |
|---|---|
| packages | 8 |
| tests (`make test`, 1626 passed, 2 xfailed) | 182 |
| sizing note (`make sizing`, compared with the committed one) | 200 |
| layouts (`make layout`) | 4 |
| block netlists (`make netlist`) | below 1 |
| layout rules (`make rules`) | below 1 |
| `signoff run signoff/frontend.toml` (spec 355, faults 58) | 414 |
| `signoff run signoff/primitives.toml` | 184 |

Each bench of the front end alone, `signoff sim signoff/frontend.toml BENCH --schematic -j 2` held to two cores at the same commit, at every corner that its rows name:

| bench | runs | wall time (s) |
|---|---|---|
| noise | 10 | 19 |
| noise_tran | 2 | 142 |
| agreement | 6 (tt_hot and ss_hot at three Cd) | 49 |
| step | 10 | 32 |
| supply | 10 | 9 |
| leakage | 10 | 18 |
| loop | 10 | 82 |
| region | 10 | 60 |

## Open items

- Layout. fc_csa has no layout, so drc, lvs, pex and lef have nothing to judge and every row is held to the schematic. The layout, its extraction and the sign-off of the rows on it remain (todo:frontend:layout).
- Margins before layout (the next issue). ENC at ss_hot is 339.4 e-, 10.6 e- under its row, with no Cinj junctions and no wiring on IN. M1c's term is the largest one left that the sizing code does not see. The output room at fs_hot is 24 mV with typical MiM values, and the extracted unit is 6% larger than the schematic's (primitives note), which moves Cf, the return and the qfull step.
- Benches still to come: linearity, trim, calibration and recovery, and the doubled-unit and minimum-length-reset faults (todo:frontend:fault_unit_doubled, todo:frontend:fault_reset_min_length).
- Mismatch has not been simulated on the CSA. The netlist carries mult beside m, so a sample scales with each device's area.
- The operating-region, noise-breakdown and agreement benches find devices by the schematic's instance names, which the extracted netlist will not keep.
- With MiM capacitors at their high corner at 1.8 V, the return misses 20 us at the hot corners at code 3, so baseline_return is not met at that crossing. The rest of the crossing study is not run (todo:study:corner_crossings).
