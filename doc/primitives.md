# Primitive library

The primitives are drawn by Python generators in `frontcells/layout`. A generator checks its parameter set, writes a Magic Tcl script and writes a SPICE subcircuit of the same cell from the parameters alone. The Tcl draws one device (a MOS finger or a MiM unit) with the PDK's own generator (`sky130::sky130_fd_pr__nfet_01v8_draw`, the pfet one or `sky130::sky130_fd_pr__cap_mim_m3_1_draw`) into a cell of its own, places that cell once for every finger, unit and dummy, and routes them in metal. `make layout` runs Magic on every script and writes GDS, LEF and the SPICE view into `build/`.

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

The figures below come from `signoff run signoff/primitives.toml` at commit c9f2d17, on the extracted netlists. The ratio error is the worst over the ten corners, and the output edge is the least favourable corner (ss_hot for the nfet floor, ss_hot for the pfet top).

| cell | ratio error, worst corner (%) | output range at the worst corner (V) | mismatch sigma at tt_cold (%) |
|---|---|---|---|
| fc_mirror_cc_pfet_w2_l2_1to10 | 0.012 (sf_cold) | 0 to 1.43 | 2.06 |
| fc_mirror_cc_nfet_w2_l2_1to4 | 0.070 (sf_hot) | 0.35 to 1.8 | 2.16 |
| fc_mirror_id_nfet_w2_l2_1to1 | 0.070 (sf_hot) | 0.35 to 1.8 | 2.67 |

Without mismatch the units are identical and the cascodes hold the two drains within millivolts, so the systematic error stays below 0.1% against the 2% of the mirror_ratio row. Mismatch dominates. The sigma column is the standard deviation of the signed ratio error over the 40 fixed-seed samples at tt_cold, and three sigma is 6 to 8%. Our own stretch rows (mirror_ratio_3sigma_*) print mean and three sigma against the same 2%, and miss. Units of W 2 um and L 2 um would need about ten times their area to hold 2% at three sigma. The bias mirrors of the front end do not need that accuracy, so the library keeps the sizes of the plan.

## MiM arrays

An array holds unit capacitors of cap_mim_m3_1, each drawn by the PDK's generator (`sky130::sky130_fd_pr__cap_mim_m3_1_draw`, nx 1 and ny 1) into a cell of its own and placed on one square grid. The active units form a core of a given number of columns, and one or two rings of dummy units surround it. Core sites left over also take dummy units. The pitch is the larger side of the metal3 plate plus the PDK's own 1.2 um array spacing, 7.36 um for the 4.3 um unit of the library.

Sites are given out in pairs that lie symmetric about the centre of the core, so the centroid of every group with an even unit count sits on the centre. The odd unit of a group takes the centre site, or one site of a pair, smallest group first. In the front-end array (a core of 4 by 2) CF0 and B1 are centred and B0 and INJ are 0.71 pitch out, the least that core allows. In the binary array (3 by 3) every centroid is on the centre, with two corners left as dummies.

| net | wiring |
|---|---|
| TOP | a via4 on every active top plate, a vertical metal5 strap over each core column and a metal5 bar above the array, where the port is labelled |
| groups | a via2 from each bottom plate to a metal2 track under the plates of its own row, and one vertical metal3 strap a group right of the array, where the port is labelled |
| dummy net | each dummy's top plate tied to its bottom plate in metal4, the ring joined by metal3 bridges; a metal4 shield on this net runs down every gap between two facing top plates |
| VSS | P-tap guard ring around the array |

Columns alternate in orientation, so two bottom-plate contacts face each other and two top plates face each other. The tracks stay 0.3 um inside the plate edges, where the plates shield them from TOP, and this sets how many groups a row can serve (8 tracks under a 4.3 um unit, 4 under a 2 um unit). The parameter check refuses an array whose groups do not fit.

| parameter | values |
|---|---|
| unit_w, unit_l | 2 to 30 um on a 0.01 um grid (the limits of the PDK's generator) |
| groups | net = units, 1 to 16 units each, in port order; no group may be TOP, VDD, VSS or the dummy net |
| columns | columns of the core, 1 to 16 |
| dummy_net | net of the dummy units; VSS ties them to the guard ring and drops the port |
| dummy_rings | 1 or 2; an array without a dummy ring is refused |

### Ratio

The array testbench (`benches/cap_ratio.sp`) drives TOP with 1 V AC at 1 MHz and holds every group at AC ground through a 0 V source, whose current gives the TOP-to-group capacitance alone. The unit is the total of an array over its active units, and ratio_err_pct is the worst group against its multiple of that unit. The figures are from the extracted netlists at commit c9f2d17. They are equal at all ten corners, because no corner of the specification sets the capacitor corner.

| array | group | units | extracted (fF) | error (%) |
|---|---|---|---|---|
| fc_capbank_cf4_b1_b2_inj1 | CF0 | 4 | 167.29 | 0.003 |
| | B0 | 1 | 41.821 | 0.002 |
| | B1 | 2 | 83.625 | 0.024 |
| | INJ | 1 | 41.848 | 0.061 |
| fc_capbank_b1_b2_b4 | B0 | 1 | 41.843 | 0.053 |
| | B1 | 2 | 83.679 | 0.046 |
| | B2 | 4 | 167.22 | 0.036 |

The schematic gives 39.61 fF a unit, so the extraction adds about 2.2 fF a unit of wiring between TOP and the bottom plates, nearly the same for every unit. A test compares the unit with a hand calculation from the PDK's area and perimeter coefficients (2.00 fF/um2 and 0.19 fF/um at the typical corner, 40.2 fF for 4.3 by 4.3 um) and with ngspice on the schematic, within 2%. No corner of the specification sets the capacitor corner, so `signoff sim` was run by hand at commit a419be5 with a configuration under `build/` that adds tt_cold with the low and with the high resistor and capacitor models. The worst group came to 0.070% and 0.053%. At a 2 um unit the fixed coupling of each metal2 track to TOP is a larger share, and the 1-unit group of the sweep array fc_capsweep_u2_c8_a1_b6_c8 reached 0.61% (extracted, tt_cold, by hand at a419be5).

## Guard rings

`frontcells/layout/guard_ring.py` draws rings around any content box, innermost first. A P-tap ring is drawn by `sky130::subconn_guard_draw` and an N-tap ring with its n-well by `sky130::nwell_draw`, both on a centreline 0.785 um outside the content. The generator adds a continuous metal1 ring over the local interconnect, joined by mcon strips along each side. A P-tap ring outside an N-tap ring keeps 1 um from the n-well edge.

## Layout rules

DRC and LVS leave two properties of the cells open. A guard ring is a wire to them, so a ring that is broken or missing can pass, and LVS drops shorted devices, so a row that has lost its dummies matches a schematic without them. `make rules` (`python3 -m frontcells.rules`, KLayout's Python module) reads each built GDS with the parameters of its cell and checks both.

| rule | how it is checked |
|---|---|
| P-tap ring | a closed ring of tap in P+ implant outside any n-well whose hole holds every device of the cell (every gate and every MiM capacitor) |
| N-tap ring (pfet cells) | a closed ring of tap in N+ implant inside the n-well whose hole holds every pfet gate |
| rows of a pair or mirror | the number of fingers in each row equals the count that the parameters give (2 F + 2 in one row, F + 2 in each of two rows, or the units of both sides plus 2) |
| row ends | the gate, source and drain of the first and the last finger of every row are on the net of the body ring, traced through the contacts and metal up to metal3 |
| MiM arrays | the unit count equals the full grid of core and dummy rings |

A tap ring that Magic's generator draws round one device encloses only that device, so it never counts as the ring of a cell. The check fails with exit 1 when a cell breaks a rule, and with exit 2 when a layout is missing, unreadable, empty or holds another cell.

Two planted faults in `signoff/primitives.toml` test it. Each is a patch in `tests/faults` that changes the pair generator for one cell, after which signoff rebuilds the layouts in a copy of the project and expects `make rules` to fail with the named message.

| fault | patch | caught by |
|---|---|---|
| guard_ring_deleted | fc_pair_id_nfet_w2_l1_f4 is drawn without its guard ring | "no closed P-tap ring" |
| pair_dummies_deleted | fc_pair_cc_pfet_w2_l1_f4 is drawn without its row-end dummies, in layout and schematic alike | "is not a dummy" |

A clone of commit a419be5 with the second patch applied was run by hand through `make layout`, the drc and lvs checks of signoff and `make rules`. Drc and lvs passed on all nine cells (the patched pair matched with 8 devices), and the rule check failed on that pair, which is why the check exists. The tests of the check cut a gap of one grid step (5 nm) and one of the minimum tap spacing (0.27 um) into the P-tap ring of four cells and the N-tap ring of a pfet pair, delete one dummy at either end of each row of an nfet pair, a pfet pair and a mirror, float the gate of an end dummy, remove one dummy unit of the front-end array, and feed the check missing, empty, text and truncated GDS files.

## Library

| cell | kind | area (um2) | wiring (fF) |
|---|---|---|---|
| fc_pair_id_nfet_w2_l1_f4 | pair, nfet, interdigitated, W 2, L 1, 4 fingers a side | 189.3 | 18.8 |
| fc_pair_cc_nfet_w2_l1_f4 | pair, nfet, common-centroid, W 2, L 1, 4 fingers a side | 283.4 | 29.7 |
| fc_pair_id_pfet_w2_l1_f4 | pair, pfet, interdigitated, W 2, L 1, 4 fingers a side | 287.4 | 49.4 |
| fc_pair_cc_pfet_w2_l1_f4 | pair, pfet, common-centroid, W 2, L 1, 4 fingers a side | 398.3 | 72.9 |
| fc_mirror_cc_pfet_w2_l2_1to10 | mirror 1:10, pfet, common-centroid, unit W 2, L 2, cascode W 2, L 0.5 | 824.8 | 144.9 |
| fc_mirror_cc_nfet_w2_l2_1to4 | mirror 1:4, nfet, common-centroid, same sizes | 369.1 | 26.0 |
| fc_mirror_id_nfet_w2_l2_1to1 | mirror 1:1, nfet, interdigitated, same sizes | 235.9 | 12.0 |
| fc_capbank_cf4_b1_b2_inj1 | MiM array, CF0 4, B0 1, B1 2, INJ 1, unit 4.3 by 4.3 um | 1566.9 | 108.8 |
| fc_capbank_b1_b2_b4 | MiM array, B0 1, B1 2, B2 4, unit 4.3 by 4.3 um | 1610.8 | 107.5 |

Area and wiring capacitance are the figures of the lvs and pex checks of `signoff run signoff/primitives.toml` at commit c9f2d17, where every cell passes drc (the PDK's KLayout deck and Magic's full rules), lvs, pex and lef.

## Input offset

The pair testbench (`benches/pair_offset.sp`) runs each pair at 10 uA a side into matched ideal loads. An ideal loop of gain 1000 drives GB until the drain voltages are equal, and the offset is V(GB) − V(GA). The table gives the standard deviation over the 40 fixed-seed mismatch samples of signoff, on the extracted netlists, from `signoff sim signoff/primitives.toml pair` at commit 64726a8.

| cell | tt_cold (mV) | tt_hot (mV) |
|---|---|---|
| fc_pair_id_nfet_w2_l1_f4 | 1.62 | 1.62 |
| fc_pair_cc_nfet_w2_l1_f4 | 1.88 | 1.90 |
| fc_pair_id_pfet_w2_l1_f4 | 2.75 | 2.77 |
| fc_pair_cc_pfet_w2_l1_f4 | 2.65 | 2.67 |

The locked stretch row pair_offset (at most 2 mV) can be judged on one pair only, because signoff takes one value of a figure from each sample. Its figure is that of fc_pair_cc_nfet_w2_l1_f4. The other three pairs are judged by stretch rows of our own in `signoff/primitives.toml` (pair_offset_id_nfet, pair_offset_id_pfet, pair_offset_cc_pfet) against the same 2 mV. The pfet pairs miss it at this size, at 2.75 and 2.65 mV in the run of commit c9f2d17.

## Generator sweep

`make sweep` builds every cell of the `tests/cases/*_sweep.toml` files into `build/sweep` and runs the drc and lvs checks of signoff on them. It is not part of CI. The pair sweep holds six pairs (both devices and styles, W from 0.42 to 10 um, L from 0.15 to 4 um, 1 to 16 fingers a side), the mirror sweep five mirrors (1:16, 16:1, 1:2 at the smallest sizes, 3:1 with W 10 um and L 4 um, 1:8 with L 8 um) and the array sweep eight arrays (units of 2 to 30 um, 1 to 16 columns, one or two dummy rings, the dummy net on VSS). At commit c9f2d17 all nineteen passed both checks.

## Run times

`.ci/run` was run in a fresh clone of commit 6888c26 with an empty HOME, held to two of the eight cores of a chip machine by `taskset -c 0,1`. It took 90 s in all.

| step | wall time (s) |
|---|---|
| packages (apt and pip) | 9 |
| tests (`make test`, 740 tests) | 32 |
| layouts and netlists (`make layout`) | 3 |
| layout rules (`make rules`) | below 1 |
| `signoff run signoff/primitives.toml` | 46 |

| signoff check | wall time (s) |
|---|---|
| lock, rebuilt, lef | below 1 each |
| faults (two planted faults, each rebuilding the layouts in a copy) | 5 |
| drc | 7 |
| pex | 7 |
| lvs | 7 |
| spec (pair and mirror testbenches with 40 mismatch samples at tt_cold, all three at ten corners) | 40 |

The checks run side by side, so their times add up to more than the run.
