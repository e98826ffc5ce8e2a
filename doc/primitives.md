# Primitive library

The primitives are drawn by Python generators in `frontcells/layout`. A generator checks its parameter set, writes a Magic Tcl script and writes a SPICE subcircuit of the same cell from the parameters alone. The Tcl draws one finger with the PDK's own MOS generator (`sky130::sky130_fd_pr__nfet_01v8_draw` or the pfet one) into a cell of its own, places that cell once for every finger and dummy, and routes the fingers in metal. `make layout` runs Magic on every script and writes GDS, LEF and the SPICE view into `build/`.

## Differential pairs

Both styles share one finger, drawn with nf 1, its poly contact on top and the per-device tap ring of Magic's generator turned off (guard 0). The cell-level guard ring takes its place. Fingers sit on a pitch of the diffusion width plus 0.34 um, so no diffusion is shared between fingers.

| style | rows | order | dummies |
|---|---|---|---|
| interdigitated | one | ABAB... | one at each end of the row |
| common-centroid | two, the lower one mirrored | ABBA over BAAB (cut to the finger count) | one at each end of each row |

Routing is the same in both styles. A metal1 stub runs from every gate contact, source stripe and drain stripe to a horizontal metal2 track, with a via1 only on the track of its own net. The gate tracks (GA, GB, body) lie on the gate side of a row and the diffusion tracks (S, DA, DB, body) on the other side. In the common-centroid style each signal net has one track in each row, and the two are joined by a vertical metal3 strap left of the fingers. The body tracks run over the guard ring and drop onto it with a via1 at each end. Every dummy has its gate, source and drain on the body net.

| port | layer | function |
|---|---|---|
| GA, GB | metal2 track | gates of side A and side B |
| DA, DB | metal2 track | drains of side A and side B |
| S | metal2 track | common source |
| VSS | metal1, P-tap ring | substrate, and the body of an nfet pair |
| VDD | metal1, N-tap ring | n-well and body of a pfet pair (pfet pairs only) |

Each port label covers the whole length of one of its tracks. The LEF abstract written by Magic (`lef write -hide`) makes every label a pin and covers the rest of the cell with obstructions. The xschem symbol is a primitive with its pins in the order of the subcircuit, so a testbench that uses it includes the SPICE view of the cell.

In one row the A side has the nearer gate and drain tracks. The mirrored row of a common-centroid pair takes the B tracks nearer, so both sides get nearly the same wiring there. An interdigitated pair keeps the difference. The wiring capacitance of the signal nets in the extracted netlists of commit 64726a8:

| cell | GA (fF) | GB (fF) | DA (fF) | DB (fF) |
|---|---|---|---|---|
| fc_pair_id_nfet_w2_l1_f4 | 4.61 | 5.61 | 5.52 | 5.67 |
| fc_pair_cc_nfet_w2_l1_f4 | 8.56 | 8.97 | 8.76 | 8.78 |

The common-centroid pair routes each net twice and joins the rows with metal3, so its nets carry more wiring than those of the interdigitated pair.

### Parameters

| parameter | values |
|---|---|
| name | fc_ followed by lower-case letters, digits and underscores |
| style | interdigitated or common_centroid |
| device | nfet_01v8 or pfet_01v8 |
| w, l | finger width 0.42 to 100 um and length 0.15 to 100 um, on a 0.01 um grid |
| fingers | fingers a side, 1 to 16, even for common_centroid |
| kit | sky130 (the default) |

The upper limits are the largest model bins of the PDK (lmax and wmax of 100 um at every process corner). A parameter set that breaks a limit, misses a key, has an unknown key or a value of the wrong type raises `ParameterError` with the cell and the parameter in its message.

The finger geometry that the routing relies on (diffusion edges, the source and drain stripes, the gate contact) is kept as offsets in `frontcells/layout/mos.py`, read from the output of Magic's generator. A test draws fingers of both devices at four sizes in Magic and compares.

## Cascoded mirrors

A mirror cell holds 1 + N unit devices and as many cascodes, for a ratio of 1:N or N:1 (N from 1 to 16). The units sit in the upper row and their cascodes in the lower row, which is mirrored and centred under it, so every unit has its own cascode and both sides run at the same current density. Both rows follow the same order with a dummy at each end.

| style | order of the units (1:4 as example) |
|---|---|
| common_centroid | symmetric about the middle of the row, the odd side in the middle (OO R OO); needs an even unit count on one side |
| interdigitated | the smaller side spread evenly over the row (the same OO R OO at 1:4, O R at 1:1) |

The routing is that of the pairs. The upper row has the gate tracks G and body and the diffusion tracks XR, XO (the unit drains) and body, and the unit sources go to the body track. The lower row has VC and body on its gate side and IN, OUT, XR, XO and body on its diffusion side. XR and XO are joined between the rows by metal3 straps.

| port | layer | function |
|---|---|---|
| IN | metal2 track | input, the drains of the input-side cascodes |
| OUT | metal2 track | output, the drains of the output-side cascodes |
| G | metal2 track | gates of the unit devices |
| VC | metal2 track | gates of the cascodes |
| VSS | metal1, P-tap ring | substrate, and source and body of an nfet mirror |
| VDD | metal1, N-tap ring | n-well, source and body of a pfet mirror (pfet mirrors only) |

G is not tied to IN inside the cell, so the user can connect it directly or through a filter (the M2 bias of the front end needs a filtered gate). With G on IN and VC biased from outside the cell, the mirror is a wide-swing cascode.

| parameter | values |
|---|---|
| name, style, device, kit | as for the pairs |
| w, l | unit device, 0.42 to 100 um and 0.15 to 100 um on a 0.01 um grid |
| cascode_w, cascode_l | cascode device, same limits |
| ratio | "1:N" or "N:1", N from 1 to 16, input side first |

### Ratio

The mirror testbench (`benches/mirror_ratio.sp`) runs each mirror with G on IN and VC 0.3 V from G toward the far rail. It first sweeps OUT over the supply and finds the edge of the output range, where the output current leaves a 1% band of its value at half the supply. OUT is then held in the middle of the range, and the ratio error is the output over the input current against N. The unit current is 5 uA for the nfet mirrors and 2 uA for the pfet mirror, which puts the W 2 um, L 2 um units in moderate inversion.

{MIRROR_TABLE}

## Guard rings

`frontcells/layout/guard_ring.py` draws rings around any content box, innermost first. A P-tap ring is drawn by `sky130::subconn_guard_draw` and an N-tap ring with its n-well by `sky130::nwell_draw`, both on a centreline 0.785 um outside the content. The generator adds a continuous metal1 ring over the local interconnect, joined by mcon strips along each side. A P-tap ring outside an N-tap ring keeps 1 um from the n-well edge.

## Library

| cell | device | style | W / L (um) | fingers a side | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|
| fc_pair_id_nfet_w2_l1_f4 | nfet_01v8 | interdigitated | 2 / 1 | 4 | 189.3 | 18.8 |
| fc_pair_cc_nfet_w2_l1_f4 | nfet_01v8 | common-centroid | 2 / 1 | 4 | 283.4 | 29.7 |
| fc_pair_id_pfet_w2_l1_f4 | pfet_01v8 | interdigitated | 2 / 1 | 4 | 287.4 | 49.4 |
| fc_pair_cc_pfet_w2_l1_f4 | pfet_01v8 | common-centroid | 2 / 1 | 4 | 398.3 | 72.9 |

Area and wiring capacitance are the figures of the lvs and pex checks of `signoff run signoff/primitives.toml` at commit 64726a8. All four cells pass drc (the PDK's KLayout deck and Magic's full rules), lvs and pex there.

## Input offset

The pair testbench (`benches/pair_offset.sp`) runs each pair at 10 uA a side into matched ideal loads. An ideal loop of gain 1000 drives GB until the drain voltages are equal, and the offset is V(GB) − V(GA). The table gives the standard deviation over the 40 fixed-seed mismatch samples of signoff, on the extracted netlists, from `signoff sim signoff/primitives.toml pair` at commit 64726a8.

| cell | tt_cold (mV) | tt_hot (mV) |
|---|---|---|
| fc_pair_id_nfet_w2_l1_f4 | 1.62 | 1.62 |
| fc_pair_cc_nfet_w2_l1_f4 | 1.88 | 1.90 |
| fc_pair_id_pfet_w2_l1_f4 | 2.75 | 2.77 |
| fc_pair_cc_pfet_w2_l1_f4 | 2.65 | 2.67 |

The stretch row pair_offset (at most 2 mV) can be judged on one pair only, because signoff takes one value of a figure from each sample. The row figure is that of fc_pair_cc_nfet_w2_l1_f4, and the other pairs print figures of their own, which no row judges. The pfet pairs are above 2 mV at this size.

## Generator sweep

`make sweep` builds the six pairs of `tests/cases/pair_sweep.toml` (both devices and styles, W from 0.42 to 10 um, L from 0.15 to 4 um, 1 to 16 fingers a side) into `build/sweep` and runs the drc and lvs checks of signoff on them. It is not part of CI. At commit 64726a8 all six passed both checks.

## Run times

`.ci/run` was run in a fresh clone of commit 67474c3 with an empty HOME, held to two of the eight cores of a chip machine by `taskset -c 0,1`. It took 28 s in all.

| step | wall time (s) |
|---|---|
| packages (apt and pip) | 11 |
| tests (`make test`, 301 tests) | 2 |
| layouts and netlists (`make layout`) | 1 |
| `signoff run signoff/primitives.toml` | 14 |

| signoff check | wall time (s) |
|---|---|
| lock, rebuilt, lef | below 1 each |
| pex | 2 |
| lvs | 3 |
| drc | 7 |
| spec (pair testbench, 40 mismatch samples at tt_cold) | 13 |

The checks run side by side, so their times add up to more than the run.
