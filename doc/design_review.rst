Design review findings
======================

We keep every finding against the plan in this table, with the test or run
that covers it. The findings of the design review of the plan were found by
reading the plan and by hand calculation, apart from R9 to R11, which come from
the schematic sketch described in the plan, section Budgets. S1 to S3 are the
cases of the second review, also found by reading. The findings after the primitive library (P1 to
P4, P8 and the smaller ones) come from runs, and each is covered by a test or
a row of the primitives configuration.

The repository holds the guard-ring generator, the differential-pair,
cascoded-mirror and MiM-array generators, their library and the benches of the
primitives, the layout rule check with its two planted faults, and the sizing
code of the input device (frontcells/sizing, with its note doc/sizing.md,
which CI writes again with ``make sizing`` and compares), and the schematic of
the CSA, fc_csa, with its noise, transient noise, agreement, step, supply,
leakage, loop-gain and operating-region benches (signoff/frontend.toml, design
note doc/csa.md). The CSA has no layout yet, so its rows are judged on the
schematic, and the driver does not exist. Rows whose cover is still to come
name the pending-list step that will cover them. The last column is updated
when that test or run is in CI, and the figures of the front end come from the
CI run of commit 7198225 on two cores.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 13 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With Ib at 3 nA the reset carries about 2.9 nA. The return of 50 fC to
       the 1% band then takes 29.2 us at code 3 (Cf 280 fF) and 85 C, and
       22.8 us at code 0. The slope Q/Ir gives 17 us and the weak-inversion tail
       of the reset the rest. A reset of W 0.42 um sits near IC 1 at these
       currents, which lengthens the tail further.
     - Blocks baseline_return.
     - Ir of about 5 nA at the lowest corner (16.9 us at code 3 and 85 C), with
       Ib taken from IREF through a fixed ratio that spreads by at most 10%.
       The reset is widened so that it stays in weak inversion (see R11), and
       code 3 is part of the recovery bench.
     - The sizing code sets Ib from the return at code 3 (221 fF) at every
       hot corner: the formula with the reset's slope from a DC run, checked
       by a transient run of the reset, Mb, Cf and the detector, which gave
       19.6 us against the formula's 19.96 us (doc/sizing.md, section Reset
       and Ib; tests/test_sizing_reset.py). The recovery bench of the front
       end at every code (frontend:spec:baseline_return) is still to come.
   * - R2
     - At tt_hot with Ib of 5 nA, the reset, Mb at IC 10 to 20, M2 with the
       output sink, and M1's white and 1/f terms add up to 335 to 360 e-
       against the 350 e- limit. With Mb near IC 1 the total is higher still.
     - Blocks enc.
     - Mb at IC of 10 or more with Vdsat of at most 0.3 V, drawn as repeated
       long instances. The sizing sweep closes the budget at tt_hot with M1
       gate area, M2's Vov, M1 current and the largest Cf before the schematic
       is frozen. If it cannot, enc is carried as unmet with its analysis and
       best figure.
     - The sizing budget at every corner, worst code, with Ib at the top of
       its spread: 332 e- at tt_hot and 341 e- at ss_hot, the worst corner,
       against 350 e- (doc/sizing.md, section Budget). Mb at IC 10 or more was
       not taken, because the kit's model gives Mb's stack nearly the same
       noise at any length (P10). The noise bench of the CSA (enc row, on the
       schematic) gives 297 to 339 e- over the corners, the worst at ss_hot,
       and the transient cross-check 0.96 and 0.97 of it at tt_cold and
       tt_hot (enc_crosscheck).
   * - R3
     - With the fold node at 1.6 V, M2 has 0.20 V across it against a Vdsat of
       0.23 to 0.30 V. Its output resistance collapses, the open-loop gain
       falls from about 5000 to 900, and the charge-gain error at code 0 rises
       from 0.9% to 5.1%.
     - Degrades margin. Together with R2 it blocks enc.
     - M3's gate is biased from a replica of M2, so the fold node stays
       between 1.27 V and 1.45 V at every corner.
     - M3's gate comes from a diode of M2's length at about six times M2's
       current density. The operating-region bench prints the fold node at
       every corner against this window (own row csa_fold_window): 1.29 to
       1.42 V, with M2's margin over its vdsat at 0.17 V or more.
   * - R4
     - In closed loop each summing node of the driver touches only capacitors
       and gates, so the operating point is singular or drives the pair to a
       rail. The CMFB sense node has the same fault in an AC probe, and .ac
       cannot take the capacitor charge from a transient, so the probe would
       read a saturated stage.
     - Blocks the driver and voids its benches.
     - A long-L pfet_01v8 pseudo-resistor across each feedback capacitor. In
       the benches the sense node is tied to its settled transient value
       through a DC-only element, the output common mode of .op is compared
       with the transient one, and a chain bench runs the CSA and the driver
       from power-up. S1 shows that this DC path alone is not enough.
     - Not covered yet. The driver schematic and benches (todo:ota:schematic),
       read by the dc_gain and cmfb_phase_margin rows (ota:spec).
   * - R5
     - The 50 mV rule (Microelectronics for Radiation Detectors, slide
       "Discharge Network (Reset)") needs R_F of at least 517 Mohm at 100 pA,
       so R_F·Cf is at least 83 us at code 0 and the return takes about
       200 us or more. The planned reset has R_F near 8 to 12 Mohm and
       R_F·I_S near 1 mV. A reset sized by the rule would also give a parallel
       noise far below what the CSA carries, so the sizing agreement would miss
       by construction.
     - Blocks the reset requirement as written, and the sizing agreement.
     - The sizing code evaluates the rule on the reset as built and reports it
       unmet, with its figure. Its parallel noise term is built from Is, Ir and
       Mb as the CSA carries them.
     - The sizing code evaluates the rule on the reset as built: R_F I_S of
       0.92 mV against 44 mV at the closest corner, and a return of about
       800 us at the Ir that would meet it (doc/sizing.md, section Reset and
       Ib; todo:sizing:reset_50mv carries the figure). Its parallel terms come
       from Is, Ir and Mb as the CSA carries them. The comparison with the
       simulated ENC at 2, 5 and 10 pF (todo:sizing:agreement_cd_*) waits for
       the CSA.
   * - R6
     - Neither term of the return depends on Mf's W/L, so a minimum-length
       reset returns faster, not slower. Its baseline drops to about IN plus a
       few tens of mV (0.48 V at ff_hot), and a 50 fC step then takes OUT to
       0.17 to 0.30 V, below the 0.35 V limit of the output sink. The planted
       fault would not break baseline_return, but it breaks inl.
     - Blocks sign-off, because frontend:faults could never leave the pending
       list.
     - The fault keeps its baseline_return entry, with entries for inl and
       trim_gain beside it, and is listed as a miss with its figure if it is
       not caught. A bench whose band or level is never reached prints the end
       of its window, so a broken circuit gives a failing figure instead of a
       voided run.
     - Not covered yet. The minimum-length reset fault
       (todo:frontend:fault_reset_min_length) needs the recovery, linearity
       and trim benches, which are still to come.
   * - R7
     - For kind analog the spec check cannot run when every row of the driver
       is a stretch row, and a check that cannot run fails.
     - Blocks sign-off.
     - Two binding rows for the driver, drive_inl (at most 1% over the output
       range of the front end) and supply_current (at most 150 uA).
     - Both rows are binding in the locked driver specification. No driver or
       bench exists, so nothing runs them yet (ota:spec, todo:ota:schematic).
   * - R8
     - At the baseline the pfet of the bank switch has the reset's source-gate
       voltage and is nearly off, so the NMOS conducts alone. A 5/0.15 NMOS at
       ss_cold with OUT near 1.05 V gives the bank a time constant close to
       that of the loop. The output first heads for Q/Cf0, so trim and inl at
       code 3 partly measure Cf0.
     - Degrades margin, and can break trim_gain and inl at ss_cold.
     - The NMOS alone is sized for at most 15 kohm at ss_cold with OUT at
       1.1 V (about W 40 um at L 0.15 um, or nfet_01v8_lvt).
     - Sizing only: each bank bit switches through a transmission gate (nfet
       W 8 um, pfet W 16 um). The operating-region bench reads each gate's
       resistance over its code's OUT range at every corner (own row
       csa_switch_r): 7.5 kohm at most, at ss_cold. Its effect on trim_gain
       and inl waits for those benches.
   * - R9
     - The sketch gave 377 e- against 350 e-. M1 gave 256 e- (212 e- of it
       1/f, with a channel-noise factor near 1.4 in the white part), Mb near
       IC 1 gave 210 e-, the reset 145 e- and M2 92 e-.
     - Blocks enc.
     - Mb in strong inversion and more M1 gate area, as in R2. The estimate
       after these fixes is 300 to 320 e-.
     - The sizing budget, which gives M1 white 130 e-, M1 1/f 157 e-, Mb
       192 e- and the reset 146 e- at tt_hot for M1 at W 2050 um and L
       0.15 um (doc/sizing.md, section Budget). The noise bench of the CSA
       gives M1 130 e- white and 170 e- 1/f, Mb 186 e- and the reset 139 e-
       at ss_hot, code 0, for 339 e- in all (doc/csa.md, section Figures).
   * - R10
     - A 1:10 mirror that feeds M2 from an unfiltered diode added about
       290 e-, because the noise of the diode reaches the fold node multiplied
       by the ratio.
     - Blocks enc.
     - M2's gate is filtered, or its mirror is kept near 1:1 from a quiet
       reference. This is the input-branch mirror that the first planted fault
       cuts to one fifth.
     - M2's gate, and every other bias gate that the signal path sees, is
       filtered by a replica-biased pseudo-resistor and a MOS capacitor. The
       noise bench puts every bias device together at 16 e- at ss_hot. The
       planted faults mirror_fifth_enc and mirror_fifth_rise cut this mirror
       to one fifth and are caught on the schematic (ENC 514 to 682 e-, rise
       125 ns or more).
   * - R11
     - With Ib of 5 nA the sketch returned from 50 fC at code 3, tt and 85 C in
       21.7 us with a reset of W 2 um and its n-well on OUT. A reset of W 8 um
       with its n-well on VDD returned in 15.4 us but lifted the baseline from
       0.85 V to 0.99 V.
     - Blocks baseline_return.
     - The reset is drawn at W 4 to 8 um, and its n-well connection is chosen
       against M3's headroom at the cold corners.
     - The sizing code picks a reset of W 1 um and L 2.5 um with its n-well
       on VDD (doc/sizing.md, section Reset and Ib), whose baseline is 0.87 to
       1.12 V over the corners. In the schematic the baseline is 0.87 to
       1.12 V and M3 keeps 0.21 V or more over its vdsat there (own rows
       csa_baseline, csa_m3_margin). The recovery bench at every code is
       still to come.
   * - Correction
     - The review records that the kit's nfet_01v8 and pfet_01v8 models stop
       at L 20.2 um, so that a single instance of Mb (near 1 mm of L) or of a
       reset longer than 20 um would have no model.
     - The review is right for the models that are simulated. An earlier
       version of this row read the single-device model files under libs.ref,
       whose bins reach L 100 um, and let the generators accept L up to
       100 um. The combined library that the benches and signoff load bins
       both devices only up to L 20.2 um (finding P8 below).
     - Every L of the generators is bounded at 20.2 um. Mb and any other long
       device are series stacks of instances within that bound.
     - The L limit of the parameter checks, a test that reads the bins of both
       devices from the combined library and an ngspice run at 20.2 and
       20.21 um (tests/test_params.py). In the CSA schematic Mb is a stack
       of 20 instances of L 10 um, and every front-end bench runs on the
       combined models at all ten corners. The layout of the stacks is still
       to come (todo:frontend:layout).

Smaller findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 10 30 14 24 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Tap ring
     - Magic's device generators draw a tap ring round every MOS by default.
       That ring is not the guard ring of the cell, and a deletion case that
       removes one ring while the other stays can pass against the wrong ring.
     - Voids the guard-ring case of the layout rule script.
     - Every MOS is drawn with the per-device ring off (guard 0), and the
       guard-ring generator draws the cell-level ring. The rule script
       requires the cell-level ring, and its deletion case deletes that ring.
     - The layout rule check (``make rules``, run by CI after the layouts are
       built) accepts a tap ring only when its hole holds every device of the
       cell. A test draws two devices with Magic's per-device rings and no
       cell ring and expects the check to fail, and the planted fault
       guard_ring_deleted in the primitives configuration deletes the cell ring
       of one pair, which the check catches in every signoff run.
   * - CI time
     - Nothing shows that CI ends within its 60 minutes on two cores. The full
       set is about 340 ngspice runs, so a run must average under about 18 s.
     - Can break CI.
     - The time of every bench is recorded from the first CI run.
     - The wall time of each CI step and signoff check of the primitive
       library is recorded in the primitives note (section
       Run times). The bench times of the front end and the CI steps of
       commit 7198225, 992 s in all on two cores, are in the CSA note
       (section Run times).
   * - Return, MiM high
     - A crossing run outside CI: at 1.8 V with MiM high, the schematic's
       return at code 3 misses 20 us at the hot corners.
     - Blocks baseline_return.
     - None yet.
     - Pending rows frontend:spec:baseline_return and
       todo:study:corner_crossings.

Second review
-------------

The driver and the front end are not built yet, so the fix of each case is the
rule that the block must follow.

.. list-table::
   :header-rows: 1
   :widths: 5 34 13 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The driver sees OUT only through its input capacitors, and only the
       feedback capacitors have a DC path, so it removes the mean of its input.
       OUT always steps down, so a steady pulse rate moves the driver's output
       baseline by the mean of the pulses. At code 0 with Ir of 5 nA and 50 fC
       every 20 us, OUT steps 0.31 V and ramps back in about 10 us. By hand,
       for a linear ramp, the mean is 0.31 V × 10 us / 2 / 20 us = 77.5 mV,
       about a quarter of full scale, for any coupling time constant well
       above 20 us. A single pulse with a 200 us time constant leaves an
       undershoot near 2.5% of full scale by the same estimate, which lasts
       hundreds of microseconds. The baseline replica cannot correct it,
       because its DC level is blocked as well. The return row reads only the
       CSA and drive_inl is measured from rest, so neither sees the shift.
     - Moves the driver's output baseline at pulse rates that baseline_return
       allows. No locked row catches it.
     - Each input capacitor gets a pseudo-resistor matched to the one across
       its feedback capacitor and scaled so that the DC gain equals the
       capacitive gain. On the INN side the input network is driven from the baseline replica. The
       pseudo-resistors are nonlinear, so the match holds only near the
       baseline, and a chain bench with 50 fC every 20 us must show what is
       left.
     - Not built yet (todo:ota:schematic).
   * - S2
     - The driver works only with its input and feedback capacitors,
       pseudo-resistors and a replica of the reset branch, yet the plan signs
       off only fc_csa, fc_ota and the primitives, and fc_csa has no
       baseline-reference port. If the network is inside fc_ota, INP and INN
       are no longer the gates of the pair and the open-loop gain bench cannot
       drive them. If it is outside, the closed-loop bench must supply it,
       likely from ideal parts. drive_inl and supply_current would then pass on
       a bare OTA, while the pseudo-resistors, their parasitics and the
       replica's current are never laid out, extracted or counted, and the two
       cells handed over cannot be connected as the plan describes.
     - Voids drive_inl and supply_current as planned, and blocks the handover
       of the driver.
     - A driver cell holds the OTA, the capacitors, the pseudo-resistors and
       the replica, with its own port table. drive_inl and supply_current run
       on its extracted netlist, and the open-loop rows on the OTA inside it.
     - Not built yet (todo:ota:schematic).
   * - S3
     - No row or bench measures the stability of the CSA loop, and the plan's
       rule that the fold pole stays three times above crossover at code 3 is
       not checked. A ringing CSA can pass every row, because the rise bench
       times only the first edge, the CR-RC weighting removes the ringing from
       the noise figure, and the ringing dies long before 20 us. The rows also
       use only Cd of 5 pF and a 1 pF load. At code 3, gm1 of 5 mS, β of 0.038 and
       1.2 pF on OUT put the crossover near 158 Mrad/s, so the rule allows a
       fold pole at 475 Mrad/s. The real load of OUT is the input capacitor of
       the driver, whose size is not set. With 0.2 pF there OUT carries about
       0.4 pF, and the crossover reaches 475 Mrad/s. A 2 pF detector, which
       the sizing comparison also simulates, raises the crossover by another
       1.7 times. These figures were checked by hand, the last one taking the
       2.1 pF of gate capacitance that β of 0.038 implies.
     - Can hide a ringing or unstable CSA behind passing rows.
     - The CSA loop must keep a phase margin of at least 60 degrees on the
       extracted netlist at every corner and code, with Cd from 2 to 10 pF and
       OUT loaded by both the real input capacitance of the driver and 1 pF.
       The 60 degrees is a design target and not a row of the locked
       specification. The input capacitor of the driver must be sized before
       this bench is run.
     - The loop-gain bench breaks the loop at M1's gate by double injection
       at every corner and code, with Cd of 2, 5 and 10 pF and OUT loaded by
       cload and by 0.2 pF for the driver's input, which is not sized yet
       (own row loop_phase_margin): 69.4 degrees at the least, at ss_cold,
       code 3, Cd 2 pF and 0.2 pF, where the crossover is 44 MHz. A 0.3 pF
       MiM capacitor on OUT holds it there. The margin will be judged again
       on the extracted netlist.

Findings after the primitive library
------------------------------------

P1 to P4, P8 and the smaller findings come from a random draw of generator
sizes through DRC, LVS and the layout rule check, and from a second simulation
of the benches of the primitives. P5 to P13 belong to the sizing code and the
front end. The sizing code covers P5 to P7, P9, P10 and P12 with its own
runs; the front end, which covers the rest, is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 13 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The fingers have no tap of their own, so the cell ring is the only tap.
       An interdigitated pfet pair of W 35.79 um, L 0.89 um and 15 fingers a
       side, an interdigitated nfet pair of W 100 um and 16 fingers a side and
       a 1:4 nfet mirror of unit W 94.18 um fail Magic's LU.3 or LU.2
       (a diffusion more than 14.9 um from a tap contact).
     - Blocks every wide device, the CSA's input device among them.
     - The row generator measures the largest distance from a diffusion to a
       tap contact and, above 14.5 um, puts a tap column in every gap between
       two fingers, so every finger keeps the same surroundings.
     - tests/test_taps.py: the threshold width of three long cells, drawn at
       it and 0.01 um below and clean in Magic's full rules, 1.2 um past it
       without columns failing LU.2 or LU.3, the distance of one row against
       a hand calculation, the columns symmetric, and the rule check failing
       a tapped cell whose ring has a gap. The three draws and a W 100 um,
       L 20.2 um pair and mirror are in the generator sweep.
   * - P2
     - MiM units of 2.22 to 2.31 um fail Magic's via3.1. The via4 was placed
       from the drawn contact, while the contact that Magic reads back from
       GDS is the via3 cut array grown by 0.06 um, up to 0.4 um narrower.
     - Blocks every array in that band.
     - The via4 is placed from the contact as Magic reads it back.
     - tests/test_capbank.py: the placement at every 10 nm size from 2 to
       30 um, the cut array against the kit generator's GDS, and Magic's full
       rules at 2.21, 2.22, 2.26, 2.31 and 2.32 um on either side. The sweep
       holds a 2.26 um array.
   * - P3
     - The ratio bench referred each group to the mean unit of the array, which
       about halves an error in the largest group. With 3 fF added from TOP
       to CF0 it printed 0.91% (a pass) while CF0 against four B0 units is
       1.79%.
     - Can pass a failing cap_ratio.
     - Each group is judged against its designed multiple of the smallest
       group, the first in port order where several tie.
     - tests/test_capbank.py: the 3 fF case on a Magic extraction of the
       front-end array (1.79%, a fail), the worst group in each position, and
       the tie rule. The cap_ratio row in the primitives configuration.
   * - P4
     - Each group's metal2 track ran under the plates of other groups, and
       the bench held every group at AC ground, so the coupling was not seen.
       It was 17.5% of a unit in the front-end array (B1 to CF0) and 24.2% in
       the binary array (tt_cold, extracted).
     - Couples TP to OUT and the bank bits to CF0 in the front end.
     - A coupling figure with our own row at 1% of a unit. The bottom plates
       run on shielded metal1 tracks under a dummy-net metal2 sheet, and
       dummy-net fences fill every gap between plates. The coupling is now
       below what the extraction reports.
     - The capbank_coupling row in the primitives configuration, and in
       tests/test_capbank.py the coupling of a plate against the kit's
       coefficients and the largest coupling in either direction.
   * - P5
     - The requirement asks for a check of the optimum against C_G near C_S/3
       in weak inversion, while the slide "Input Transistor in CMOS" gives
       C_S/3 in strong inversion and C_G toward zero in weak inversion.
     - Voids the check of requirement 2 as written.
     - Both limits of the slide are checked on its own problem (C2), the
       optimum's C_G/C_S and IC are printed, and the note says how the slide
       reads against the wording.
     - doc/sizing.md, sections Capacitive matching on the slide's problem and
       Input device (C_G/C_S and IC of every optimum), and
       tests/test_sizing_model.py.
   * - P6
     - C_G from the slide's formula lies 20 to 25% below the gate capacitance
       of an ngspice AC run at IC near 0.07, and the slide's gamma_c tends to
       0.763 rather than 2/3.
     - Makes the sizing ENC optimistic on the series terms.
     - The code uses the EKV charge form of gamma_c, which tends to 2/3, and
       reports its gm and C_G against ngspice at the plan's point and at the
       chosen one.
     - doc/sizing.md, section Second simulations: an AC run of M1 with its
       drain held by M1c gives C_in 19.8% above the model at W 1000 um, L
       0.5 um and 13.8% above it at the chosen point, and gm 2.6% and 4.3%
       below it (tests/test_sizing_crosscheck.py for the run itself).
   * - P7
     - The kit's pfet_01v8 gives about half the shot-noise power of a
       weak-inversion device, and the reset's high-pass lowers every parallel
       term further.
     - Makes a parallel term from 2qI pessimistic against simulation.
     - The code takes the noise of the reset and of Mb from .noise runs of
       each alone, weights it itself, and prints the budget with 2qI beside
       it.
     - doc/sizing.md, section Budget: the reset gives 0.48 of 2qIr after the
       weighting at tt_hot, Mb 0.82 of 2qIb, and the two columns differ by 42
       to 61 e- at each corner. The kit parameter file holds the share of 2qI
       of both devices at every length and level.
   * - P9
     - The plan's CSA missed enc at every hot corner (391 to 398 e-), and the
       best variant needed an Ib that broke the return at 280 fF.
     - Blocks enc.
     - Every lever at once, with Ib from a checked return.
     - doc/sizing.md, section Budget: M1 at L 0.15 um, the n-well on VDD, the
       largest Cf of 221 fF and Ib from the checked return close the budget
       at 341 e- at the worst corner. The table of the largest Cf shows the
       ENC at each bank. The noise bench of the CSA gives 339 e- at ss_hot on
       the schematic, and the sizing code agrees within 2% at Cd of 2, 5 and
       10 pF (own rows agreement_cd_*).
   * - P10
     - Mb's noise stays near 2qIb at any stack length in the kit's model.
     - Takes away the fix of R2.
     - The budget counts Mb as a .noise run of its stack gives it.
     - doc/sizing.md, section Reset and Ib: the stack's weighted noise falls
       only from 213 to 200 e- between 6 and 30 instances, so the fewest
       within 1% of the quietest are drawn. In the CSA the noise bench gives
       Mb 186 e- at ss_hot, within 1% of the sizing code's figure for the
       same current.
   * - P11
     - An nfet_01v8 of W 0.42 um and L 20 um stops ngspice at both ss corners.
     - Voids every ss bench.
     - Mb is a stack of W 0.5 um, L 10 um instances.
     - The sizing code's stack runs at ss_cold and ss_hot (doc/sizing.md).
       Every bench of the CSA runs at both ss corners, with Mb of W 0.5 um
       and every other instance of 8 um or longer at W 0.55 um or more.
   * - P12
     - A reset of W 8 um and L 20 um puts about -108 fF across Cf in the kit's
       charge model.
     - Breaks trim_gain.
     - A small reset at W/L 0.4.
     - doc/sizing.md, section Reset and Ib: an AC run of each candidate gives
       -2.0, -8.1 and -32.3 fF for L 2.5, 5 and 10 um, and the code picks the
       largest whose coupling moves the code 3 to code 0 ratio by at most
       0.5% (W 1 um, L 2.5 um). The operating-region bench of the CSA reads
       each code's Cf at 1 MHz within 1.1% of its design and the code 3 to
       code 0 ratio within 0.3% (own rows csa_cf_error, csa_gain_ratio). The
       trim bench is still to come.
   * - P13
     - Electron collection makes inl and the code ratio fail.
     - Blocks inl and trim_gain if taken.
     - The plan keeps hole collection.
     - Every bench of the CSA drives the leakage into IN and takes the signal
       charge as positive, so OUT steps down (the step bench's amplitude).
       The linearity and trim benches are still to come.
   * - P8
     - The parameter checks accepted L up to 100 um, read from the libs.ref
       model files, but the combined library that the benches load bins both
       devices only up to L 20.2 um. An L 30 um pair passes DRC and LVS and
       then voids every bench.
     - Voids the benches of any cell longer than 20.2 um.
     - L is bounded at 20.2 um in every generator. A longer device is a series
       stack, which the front end will draw.
     - tests/test_params.py: the bins of both devices read from the combined
       library, ngspice at L 20.2 and 20.21 um, and L 20.21 um refused in the
       pair and mirror checks.
   * - Smaller
     - The common-centroid pair puts every metal3 strap on one side (GA
       8.56 fF against GB 8.97 fF). The mirror's unit sources reach the rail
       only at both ends of one track, so a reference unit in the middle sees
       the largest IR drop. The primitives note did not say that a
       common-centroid 1:1 mirror is refused.
     - Degrades matching.
     - The strap figure is given in the primitives note rather than moving
       straps to the right, which costs area. Each unit source has its own
       metal3 strap to the body ring, and the mirrors are extracted with
       resistance. The note lists the ratios of each mirror style.
     - The mirror ratio rows on resistive extraction, and the output range
       rows mirror_out_* in the primitives configuration.

Reviews of the changed plan
---------------------------

C2 and E1 belong to the sizing code and are covered by its runs. C1, C3 to
C5, E2 and E3 are covered by the schematic of the CSA and its benches as well.

.. list-table::
   :header-rows: 1
   :widths: 5 32 13 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Mb drawn as ten L 100 um instances falls in no bin of the combined
       models, so every front-end bench would stop on its first corner.
     - Blocks the specification and sign-off.
     - Stacks of instances of at most 20 um, and the length bound of P8.
     - The length bound of P8. In the CSA schematic Mb is 20 instances of W
       0.5 um and L 10 um in series, every device of L 8 um or more has W of
       0.55 um or more, and every front-end bench runs at all ten corners
       (tests/test_csa_schematic.py checks the stack against the operating
       point).
   * - C2
     - A check of C_G near C_S/3 at the real optimum cannot fail, and a code
       with the strong-inversion gm everywhere would seem to agree.
     - Voids the check of requirement 2.
     - The check runs on the slide's problem, with a strong-inversion case
       within 10% of C_S/3 and cases at Cd of 2, 5 and 10 pF in moderate
       inversion well below it.
     - doc/sizing.md, section Capacitive matching: 0.308 of C_S at IC 44 and
       0.092, 0.061 and 0.044 at IC 0.27, 0.15 and 0.10 at tt_hot. The Cd
       10 pF case falls to IC 0.090 at ss_hot and 0.0999 at sf_hot, just
       below moderate inversion, and fails there (a listed miss). In
       tests/test_sizing_model.py the strong-inversion gm used everywhere
       fails the moderate cases.
   * - C3
     - Without a cascode the Miller gain of 4 to 8 multiplies M1's gate-drain
       overlap onto IN.
     - Blocks enc at a wide M1.
     - M1c, and the Miller term it leaves in the sizing C_S.
     - doc/sizing.md: C_S holds c_ov W times the Miller gain that M1c leaves
       (0.86 in the model, 1.00 in an AC run at the chosen point), and the
       AC run of M1 with M1c gives the input capacitance
       (tests/test_sizing_crosscheck.py). M1c is in the CSA schematic, and the
       loop-gain and noise benches run with it. Its own noise term is 65 e- at
       ss_hot, 2.1 to 4.1 times what the sizing code gives, which counts only
       the path of its drain noise through the fold (F1, the next work).
   * - C4
     - The reset's high-pass weights the parallel terms by 0.80 to 0.89 and the
       series white by 1.22 to 1.37 in amplitude, so a sizing ENC without it
       agrees with simulation only by cancelling errors.
     - Degrades margin and the agreement.
     - The terms are weighted by the CR-RC behind tau_f = Cf n UT/Ir at each
       code.
     - doc/sizing.md, section Second simulations: with the slope of the
       reset's DC run, the parallel power weights are 0.74 and 0.80 and the
       series white 1.62 and 1.48 at codes 0 and 3. The numeric weighting
       matches the closed form of an ideal CR-RC (tests/test_sizing_model.py).
       The agreement bench compares the sizing code, high-pass included, with
       the simulated ENC of the CSA for the same currents and code: 1.006 to
       1.018 at Cd of 2, 5 and 10 pF, tt_hot and ss_hot.
   * - C5
     - Keeping M2's mirror near 1:1 needs about 245 uA of reference current,
       and the supply rises to about 500 uA.
     - Blocks supply_current if taken.
     - M2's gate is filtered, and the near-1:1 remedy is struck.
     - M2 is 20 units of the 2:1 mirror that IREF feeds through a 1:5 mirror,
       with its gate filtered. The supply bench gives 314 to 316 uA, VDD and
       IREF together.
   * - E1
     - A spread of Ib of ±10% did not fit between the return and ENC rows in
       the sketch.
     - Blocks enc or baseline_return at the hot corners.
     - The n-well on VDD, and Ib's spread held to what fits, or M2, M1c and
       the sink cut.
     - doc/sizing.md, section Reset and Ib: with the lowest Ib at 4.34 nA
       from the checked return, a spread of ±10.9% fits at every corner, so
       ±10% needs no cut of M2, M1c and the sink.
   * - E2
     - A Cinj of one 20 fF unit needs a 2.5 V step for 50 fC.
     - Blocks the calibration path on silicon.
     - Cinj of two units, a step of about 1.25 V.
     - The injection capacitor is two units of the CSA's array, and the step
       bench drives qfull through TP with a step of 1.246 V. The extracted
       unit is 6% larger (primitives note), so the step falls to about
       1.17 V. The calibration bench, which reads the extracted Cinj, is
       still to come.
   * - E3
     - With the n-well on VDD the cold baseline reaches about 1.2 V, where an
       nfet bank switch is nearly off and M3 keeps little margin.
     - Can break inl at code 3 at the cold corners.
     - A transmission gate sized over each code's OUT range, the baseline row
       extended to 1.2 V, and the fold node raised for M3.
     - The operating-region bench: the transmission gates stay at 7.5 kohm
       or less over every code's OUT range at every corner (csa_switch_r),
       the baseline is 0.87 to 1.12 V (csa_baseline), and M3 keeps 0.21 V or
       more over its vdsat at the baseline (csa_m3_margin) and 0.12 V or more
       at 1.2 V at the cold corners (printed as m3_margin_1v2_v).
