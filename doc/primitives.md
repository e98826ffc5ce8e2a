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

In one row the A side has the nearer gate and drain tracks. The mirrored row of a common-centroid pair takes the B tracks nearer, so both sides get nearly the same wiring there. An interdigitated pair keeps the difference. The wiring capacitance of the signal nets in the extracted netlists of the CI run of commit c364cb2 (`signoff run signoff/primitives.toml`, the same at every corner):

| cell | GA (fF) | GB (fF) | DA (fF) | DB (fF) |
|---|---|---|---|---|
| fc_pair_id_nfet_w2_l1_f4 | 4.61 | 5.61 | 5.52 | 5.67 |
| fc_pair_cc_nfet_w2_l1_f4 | 8.56 | 8.97 | 8.76 | 8.78 |
| fc_pair_cc_pfet_w2_l1_f4 | 8.75 | 9.16 | 9.05 | 9.07 |

The common-centroid pair routes each net twice and joins the rows with metal3, so its nets carry more wiring than those of the interdigitated pair. Its metal3 straps all sit left of the rows, GA nearest, so GA carries about 0.4 fF less than GB. Moving the B straps to the right would cost area on every pair, so we give the figure and leave the straps where they are.

### Tap columns

The fingers are drawn without Magic's per-device tap rings, so the cell ring is the only tap unless the row generator adds more. Magic's latch-up rules (LU.2 for N-diffusion and P-tap, LU.3 for P-diffusion and N-tap) need every diffusion within 14.915 um of a tap contact. Before it draws anything, the generator finds the largest distance from a diffusion to the contact of the innermost ring. Where that is over 14.5 um, every gap between two fingers of every row takes a tap column, and the fingers move to a pitch of the diffusion width plus 0.85 um.

A column is a P-tap (nfet cells) or N-tap (pfet cells) contact as tall as the diffusions, 0.425 um from the diffusion on either side as in Magic's own guard rings. Metal1 joins it to the row's body tracks on the gate side and on the diffusion side. Every finger then has a column at the same distance on both sides, so the matched devices keep identical surroundings. No finger is more than 10.7 um from a column (L 20.2 um), so every accepted size is within reach.

A long single row needs columns from a finger width of about 22.5 um, and two rows from about 11 to 16 um, because the inner edge of each of two rows sees no ring. A short row never needs them, because its middle is near the ring's sides. A test finds the threshold of three long cells, draws them at it and 0.01 um below, and runs Magic's full rules on both. It also draws each 1.2 um past the threshold without columns, where Magic reports LU.2 or LU.3. The rule check still finds the cell ring among the columns (see Layout rules).

### Parameters

| parameter | values |
|---|---|
| name | fc_ followed by lower-case letters, digits and underscores |
| style | interdigitated or common_centroid |
| device | nfet_01v8 or pfet_01v8 |
| w, l | finger width 0.42 to 100 um and length 0.15 to 20.2 um, on a 0.01 um grid |
| fingers | fingers a side, 1 to 16, even for common_centroid |
| kit | sky130 (the default) |

The length limit is the largest bin of nfet_01v8 and pfet_01v8 in the combined model library that the benches and signoff load (lmax 20.2 um). The single-device model files under libs.ref reach 100 um, but ngspice stops on a device of 20.21 um in the combined library with "could not find a valid modelname". A longer device must be a series stack of devices within the bound, which neither the pair nor the mirror generator draws. The width limit lies inside the widest bin (wmax 1010 um). A parameter set that breaks a limit, misses a key, has an unknown key or a value of the wrong type raises `ParameterError` with the cell and the parameter in its message.

The finger geometry that the routing relies on (diffusion edges, the source and drain stripes, the gate contact) is kept as offsets in `frontcells/layout/mos.py`, read from the output of Magic's generator. A test draws fingers of both devices at four sizes in Magic and compares.

## Cascoded mirrors

A mirror cell holds 1 + N unit devices and as many cascodes, for a ratio of 1:N or N:1 (N from 1 to 16). The units sit in the upper row and their cascodes in the lower row, which is mirrored and centred under it, so every unit has its own cascode and both sides run at the same current density. Both rows follow the same order with a dummy at each end.

| style | order of the units (1:4 as example) |
|---|---|
| common_centroid | symmetric about the middle of the row, the odd side in the middle (OO R OO); needs an even unit count on one side |
| interdigitated | the smaller side spread evenly over the row (the same OO R OO at 1:4, O R at 1:1) |

| style | ratios it draws |
|---|---|
| common_centroid | 1:N and N:1 with N even (1:2, 1:4 up to 1:16), because one side must have an even count; 1:1 and odd N are refused |
| interdigitated | every 1:N and N:1 with N from 1 to 16 |

The routing is that of the pairs. The upper row has the gate tracks G and body and the diffusion tracks XR, XO (the unit drains) and body, and the unit sources go to the body track. The lower row has VC and body on its gate side and IN, OUT, XR, XO and body on its diffusion side. XR and XO are joined between the rows by metal3 straps.

Each unit's source is also tied to the body ring by a metal3 strap of its own, from the body track straight up to the upper side of the ring. The body track reaches the ring only at its ends, so without the straps the units in the middle of the row, where a common-centroid reference sits, would see the most of its resistance. The mirrors are extracted with wire resistance (parasitics = "rc"), so the ratio bench sees the source wiring.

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

The mirror testbench (`benches/mirror_ratio.sp`) runs each mirror with G on IN and VC 0.3 V from G toward the far rail. Every OUT hangs from one swept node through its own 0 V source. One DC sweep of that node over the supply finds the edge of each output range, where the output current leaves a 1% band of its value at half the supply. Each OUT is then held in the middle of its range, and the ratio error is the output over the input current against the drawn ratio. The unit current is 5 uA for the W 2 um nfet mirrors and 2 uA for the 1:10 pfet mirror, which puts their units in moderate inversion. The bias mirrors of the CSA run at their unit currents there: 5 uA for the 1:5 mirror, 12.5 uA for the 2:1 mirror and 0.83 uA for the 6:1 mirror. With a sweep of its own for each mirror, the six mirrors took about 40 s a run on the extracted netlists and 16 minutes for the ten corners and 40 samples at two runs at a time. The shared sweep takes about 9 s a run and gives the same figures.

The figures below come from `signoff run signoff/primitives.toml -j 2` at commit adc6d46, on the extracted netlists with wire resistance, except those of the 1:5 mirror, which come from the same run at commit 3f281ba, after its units were widened to 3.15 um. The ratio error is the worst over the ten corners, and the output edge is that of the least favourable corner.

| cell | ratio error, worst corner (%) | output range at the worst corner (V) | mismatch sigma at tt_cold (%) | mean and 3 sigma (%) |
|---|---|---|---|---|
| fc_mirror_cc_pfet_w2_l2_1to10 | 0.0069 (sf_cold) | 0 to 1.424 (ss_hot) | 2.05 | 6.48 |
| fc_mirror_cc_nfet_w2_l2_1to4 | 0.071 (sf_hot) | 0.348 to 1.8 (ss_hot) | 2.15 | 6.55 |
| fc_mirror_id_nfet_w2_l2_1to1 | 0.070 (sf_hot) | 0.348 to 1.8 (ss_hot) | 2.65 | −8.34 |
| fc_mirror_id_nfet_w3p15_l2_1to5 | 0.057 (sf_hot) | 0.301 to 1.8 (ss_hot) | 1.76 | −5.86 |
| fc_mirror_cc_pfet_w10p45_l2_2to1 | 0.017 (ss_cold) | 0 to 1.407 (ss_hot) | 1.22 | −3.66 |
| fc_mirror_cc_pfet_w2_l2_6to1 | 0.0085 (sf_cold) | 0 to 1.510 (fs_hot) | 4.05 | −12.49 |

Our own rows hold the edge of the output range within 0.4 V of the far rail, at least 1.4 V for the top of every pfet mirror and at most 0.4 V for the floor of every nfet mirror. The 2:1 mirror keeps 7 mV over its row at ss_hot. The 1:5 mirror drives the pfet reference of the CSA, whose gate sits only 0.41 to 0.62 V above VSS, so its units run at a low density (5 uA on W 3.15 um) and its floor stays at 0.30 V or less.

Without mismatch the units are identical and the cascodes hold the two drains within millivolts, so the systematic error stays at 0.12% or less against the 2% of the mirror_ratio row. Mismatch dominates. The sigma column is the standard deviation of the signed ratio error over the 40 fixed-seed samples at tt_cold, and the last column is the figure of our own stretch rows (mirror_ratio_3sigma_*), the mean plus three sigma in the direction of the mean. Every mirror misses the 2% of those rows. Units of W 2 um and L 2 um would need about ten times their area to hold 2% at three sigma. The 6:1 mirror has the largest spread, because its output is one unit at 0.83 uA in weak inversion, where a threshold offset moves the current most. The 2:1 mirror, with units of about 21 um2, has the smallest. The bias mirrors of the front end do not need 2%, so the library keeps the sizes of the plan.

## MiM arrays

An array holds unit capacitors of cap_mim_m3_1, each drawn by the PDK's generator (`sky130::sky130_fd_pr__cap_mim_m3_1_draw`, nx 1 and ny 1) into a cell of its own and placed on one grid, every unit in the same orientation. The active units form a core of a given number of columns, and one or two rings of dummy units surround it. Core sites left over also take dummy units. The gaps leave room for a fence of the dummy net, 1.94 um between columns and 2.68 um between rows, because Magic's rule capm.11 keeps unrelated metal3 1.34 um from a capacitor. The pitch is 8.10 um for the 4.3 um unit and 6.82 um for the 3.02 um unit of the CSA array.

Sites are given out in pairs that lie symmetric about the centre of the core, so the centroid of every group with an even unit count sits on the centre. The odd unit of a group takes the centre site, or one site of a pair, smallest group first. In the front-end array (a core of 4 by 2) CF0 and B1 are centred and B0 and INJ are 0.71 pitch out, the least that core allows. In the binary array (3 by 3) every centroid is on the centre, with two corners left as dummies. In the CSA array (4 by 4, three core sites left as dummies) CF0, B1 and INJ are centred and the lone B0 unit is 0.71 pitch out.

| net | wiring |
|---|---|
| TOP | a via4 on every active top plate, a vertical metal5 strap over each core column and a metal5 bar above the array, where the port is labelled |
| groups | a via2 and a via1 from each bottom plate down to a metal1 track of its group under its own row, and one vertical metal3 strap a group right of the array, where the port is labelled |
| dummy net | each dummy's top plate tied to its bottom plate in metal4, the ring joined by metal3 bridges, and every shield below |
| VSS | P-tap guard ring around the array |

The bottom plates of different groups are kept apart on every layer where they could meet:

- The metal1 tracks run under a metal2 sheet on the dummy net, which is opened only round each via stack, with a metal1 shield beside every track. The tracks of a row are spread over the height of the capacitor, 0.8 to 2.4 um apart.
- Dummy-net metal3 fills every gap between two plates, and dummy-net metal4 the gap between the bottom contact of one unit and the top plate of the next.
- A shield runs between each two group straps.

A row has room for one track for every 0.8 um of unit length, plus one (6 under a 4.3 um unit, 4 under the 3.02 um unit, which the four groups of the CSA array fill, and 3 under a 2 um unit). The parameter check refuses an array whose groups do not fit.

The via4 of a top plate is placed from the contact that Magic reads back from GDS, which is the centred via3 cut array grown by 0.06 um and up to 0.4 um narrower than the drawn contact. Placed from the drawn contact, units of 2.22 to 2.31 um kept only 0.17 um of contact beside the via4 and failed via3.1. A test checks the placement at every 10 nm size from 2 to 30 um, and another runs Magic's full rules on arrays at 2.21, 2.22, 2.26, 2.31 and 2.32 um on either side.

| parameter | values |
|---|---|
| unit_w, unit_l | 2 to 30 um on a 0.01 um grid (the limits of the PDK's generator) |
| groups | net = units, 1 to 16 units each, in port order; no group may be TOP, VDD, VSS or the dummy net |
| columns | columns of the core, 1 to 16 |
| dummy_net | net of the dummy units; VSS ties them to the guard ring and drops the port |
| dummy_rings | 1 or 2; an array without a dummy ring is refused |

### Ratio and coupling

Every port of an array has its own 0 V source in the array testbench (`benches/cap_ratio.sp`). Each run drives one port with 1 V AC at 1 MHz, so the current in every other source reads the capacitance between the driven port and that port alone. The deck writes the capacitances to a table, and its post script (`benches/cap_ratio.py`) prints two figures for each array:

| figure | meaning | row |
|---|---|---|
| ratio_err_pct | worst group against its designed multiple of the smallest group (the first in port order where several are smallest) | cap_ratio, at most 1% (locked) |
| coupling_pct | largest capacitance between the bottom plates of two groups, as a share of that unit | capbank_coupling, at most 1% (our own) |

The smallest group is the reference because a mean unit dilutes an error in the largest group. With 3 fF added from TOP to CF0 in a copy of the extracted front-end array, the mean-unit method printed 0.91% while CF0 against four B0 units is 1.79%. A test keeps that case, extracting the array with Magic, and the figure comes out at 1.79%.

The old routing ran each group's metal2 track under the plates of other groups and coupled them by 17.5% of a unit in the front-end array and 24.2% in the binary array (tt_cold, extracted, before the shields). The holding of every group at AC ground hid it. The shields take it to nothing that the extraction reports. A test checks the extracted coupling of a metal2 plate under a bottom plate against the kit's area and edge coefficients (6.58 fF extracted against 6.94 fF from the coefficients).

The figures below are from `signoff run signoff/primitives.toml -j 2` at commit adc6d46, on the extracted netlists. They are equal at all ten corners, because no corner of the specification sets the capacitor corner. The coupling between every two groups of every array is zero in the extracted netlists.

| array | group | units | extracted (fF) | against the smallest group (%) |
|---|---|---|---|---|
| fc_capbank_cf4_b1_b2_inj1 | CF0 | 4 | 167.06 | −0.021 |
| | B0 | 1 | 41.773 | reference |
| | B1 | 2 | 83.512 | −0.042 |
| | INJ | 1 | 41.773 | 0.000 |
| fc_capbank_b1_b2_b4 | B0 | 1 | 41.773 | reference |
| | B1 | 2 | 83.547 | 0.000 |
| | B2 | 4 | 167.02 | −0.042 |
| fc_capbank_cf8_b1_b2_inj2 | CF0 | 8 | 170.43 | −0.037 |
| | B0 | 1 | 21.311 | reference |
| | B1 | 2 | 42.623 | 0.002 |
| | INJ | 2 | 42.591 | −0.074 |

Extra corners at tt_cold with the low and with the high resistor and capacitor models, in a scratch configuration outside the repository run on the array generator of commit c364cb2, gave 0.037% and 0.049% and no coupling.

The schematic gives 39.61 fF for a 4.3 um unit, so the extraction adds about 2.2 fF a unit of wiring between TOP and the bottom plates, nearly the same for every unit. The 3.02 um unit is 20.10 fF in the schematic and 21.31 fF extracted, 6% more. In the CSA array this puts the feedback capacitance at 170.4 to 234.4 fF over the trim codes and the injection capacitance at 42.59 fF, against 161 to 221 fF and 40.2 fF with the schematic unit, before any wiring outside the array. The shields add capacitance from the bottom plates to the dummy net, 41.2 fF on CF0 of the front-end array, against 25.4 fF to ground before, 15.7 fF of which went to other groups. A test compares each unit size with a hand calculation from the MiM model of the combined library, 2 fF/um2 over the drawn area with 0.15 um added to each side (39.61 fF for 4.3 um and 20.10 fF for 3.02 um), and with ngspice on the schematic, within 0.1%.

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

A tap ring that Magic's generator draws round one device encloses only that device, so it never counts as the ring of a cell, and a tap column of a wide-finger row is a bar with no hole, so it never counts either. The check probes nets in the database units of the layout it reads, so a layout written on a finer grid than Magic's 1 nm is judged the same. It fails with exit 1 when a cell breaks a rule, and with exit 2 when a layout is missing, unreadable, empty, holds another cell or more than one top cell.

Two planted faults in `signoff/primitives.toml` test it. Each is a patch in `tests/faults` that changes the pair generator for one cell, after which signoff rebuilds the layouts in a copy of the project and expects `make rules` to fail with the named message.

| fault | patch | caught by |
|---|---|---|
| guard_ring_deleted | fc_pair_id_nfet_w2_l1_f4 is drawn without its guard ring | "no closed P-tap ring" |
| pair_dummies_deleted | fc_pair_cc_pfet_w2_l1_f4 is drawn without its row-end dummies, in layout and schematic alike | "is not a dummy" |

A clone of commit a419be5 with the second patch applied was run outside CI through `make layout`, the drc and lvs checks of signoff and `make rules`. Drc and lvs passed on all nine cells (the patched pair matched with 8 devices), and the rule check failed on that pair, which is why the check exists. The tests of the check cut a gap of one grid step (5 nm) and one of the minimum tap spacing (0.27 um) into the P-tap ring of four cells and the N-tap ring of a pfet pair, delete one dummy at either end of each row of an nfet pair, a pfet pair and a mirror, float the gate of an end dummy, remove one dummy unit of the front-end array, and feed the check missing, empty, text and truncated GDS files. Tests added after a mutation probe of the check add a finger to a row, put one terminal of an end dummy on a signal net, take the n-well from under an N-tap ring, put a second top cell before and after the cell's own, add a MiM unit, add or remove a whole row, give a ring side the wrong kind of tap, join the dummies to the ring only through metal3, and rewrite a layout on a 0.5 nm grid. A gap cut into the cell ring of three tapped cells fails although every tap column is still there.

## Library

| cell | kind | area (um2) | wiring (fF) |
|---|---|---|---|
| fc_pair_id_nfet_w2_l1_f4 | pair, nfet, interdigitated, W 2, L 1, 4 fingers a side | 189.3 | 18.8 |
| fc_pair_cc_nfet_w2_l1_f4 | pair, nfet, common-centroid, W 2, L 1, 4 fingers a side | 283.4 | 29.7 |
| fc_pair_id_pfet_w2_l1_f4 | pair, pfet, interdigitated, W 2, L 1, 4 fingers a side | 287.4 | 49.4 |
| fc_pair_cc_pfet_w2_l1_f4 | pair, pfet, common-centroid, W 2, L 1, 4 fingers a side | 398.3 | 72.9 |
| fc_mirror_cc_pfet_w2_l2_1to10 | mirror 1:10, pfet, common-centroid, unit W 2, L 2, cascode W 2, L 0.5 | 824.8 | 147.2 |
| fc_mirror_cc_nfet_w2_l2_1to4 | mirror 1:4, nfet, common-centroid, same sizes | 369.1 | 27.6 |
| fc_mirror_id_nfet_w2_l2_1to1 | mirror 1:1, nfet, interdigitated, same sizes | 235.9 | 12.6 |
| fc_mirror_id_nfet_w3p15_l2_1to5 | mirror 1:5, nfet, interdigitated, unit W 3.15, L 2, cascode W 3.15, L 0.5 | 476.1 | 37.3 |
| fc_mirror_cc_pfet_w10p45_l2_2to1 | mirror 2:1, pfet, common-centroid, unit W 10.45, L 2, cascode W 10.45, L 0.5 | 758.4 | 113.9 |
| fc_mirror_cc_pfet_w2_l2_6to1 | mirror 6:1, pfet, common-centroid, unit W 2, L 2, cascode W 2, L 0.5 | 610.0 | 101.6 |
| fc_capbank_cf4_b1_b2_inj1 | MiM array, CF0 4, B0 1, B1 2, INJ 1, unit 4.3 by 4.3 um | 1923.0 | 205.8 |
| fc_capbank_b1_b2_b4 | MiM array, B0 1, B1 2, B2 4, unit 4.3 by 4.3 um | 1978.2 | 193.2 |
| fc_capbank_cf8_b1_b2_inj2 | MiM array, CF0 8, B0 1, B1 2, INJ 2, unit 3.02 by 3.02 um | 2087.4 | 251.7 |

Area and wiring capacitance are the figures of the lvs and pex checks of `signoff run signoff/primitives.toml -j 2` at commit adc6d46 (the 1:5 mirror at 3f281ba), where every cell passes drc (the PDK's KLayout deck and Magic's full rules), lvs, pex and lef, and the run ends with SIGNOFF PASS.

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

`make sweep` builds every cell of the `tests/cases/*_sweep.toml` files into `build/sweep` and runs the drc and lvs checks of signoff on them. It is not part of CI. The pair sweep holds nine pairs (both devices and styles, W from 0.42 to 100 um, L from 0.15 to 20.2 um, 1 to 16 fingers a side, three of them with tap columns), the mirror sweep seven mirrors (1:16, 16:1, 1:2 at the smallest sizes, 3:1 with W 10 um and L 4 um, 1:8 with L 8 um, 1:4 with units of W 94.18 um and L 10.83 um, and 16:1 with W 100 um and L 20.2 um throughout) and the array sweep nine arrays (units of 2 to 30 um and 2.26 um in the contact band, 1 to 16 columns, one or two dummy rings, the dummy net on VSS). In the clone of commit c364cb2 that CI ran, all 25 passed both checks and `make rules`.

The interdigitated pfet pair of W 35.79 um, L 0.89 um and 15 fingers a side and the 1:4 mirror with units of W 94.18 um are draws that failed LU.3 and LU.2 before the tap columns. The mirror's draw had cascodes of L 90.49 um, which the length bound now refuses, so the sweep draws them at 20.2 um.

Random draws of accepted sizes, built and run through the drc and lvs checks and `make rules` outside the repository, are a score for the generators and not a gate. A draw of 16 pairs and mirrors (seed 20261222, on the row generator of commit 4af89c5, which c364cb2 keeps) passed all three, 8 of them with tap columns. A draw of 14 arrays (seed 20719, on the array generator of c364cb2) passed all three, with ratio_err_pct at most 0.0185% and no coupling.

## Run times

`.ci/run` was run in a fresh clone of commit c364cb2 with an empty HOME, held to two of the eight cores of a chip machine by `taskset -c 0,1`. It took 260 s in all.

| step | wall time (s) |
|---|---|
| packages (apt and pip) | 8 |
| tests (`make test`, 898 tests) | 70 |
| layouts and netlists (`make layout`) | 2 |
| layout rules (`make rules`) | below 1 |
| `signoff run signoff/primitives.toml` | 180 |

| signoff check | wall time (s) |
|---|---|
| lock, rebuilt, lef | below 1 each |
| faults (two planted faults, each rebuilding the layouts in a copy) | 5 |
| drc | 7 |
| pex | 5 |
| lvs | 5 |
| spec (pair and mirror testbenches with 40 mismatch samples at tt_cold, all three at ten corners, the array bench with one run for each port) | 174 |

The checks run side by side, so their times add up to more than the run. The spec check grew from 40 s, because the array bench now drives every port of both arrays in turn and the mirrors are extracted with resistance.

With the four cells of the CSA, `signoff run signoff/primitives.toml -j 2` at commit adc6d46 took 234 s, 228 s of it in the spec check. That run was not held to two cores by taskset and shared the machine with other work, so it is not comparable with the table above. `.ci/run` has not been timed again.
