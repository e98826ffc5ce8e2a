# Input-device sizing

This note is written by `make sizing` (frontcells.sizing.note) and must not be edited by hand. CI writes it again and checks that the committed copy is the same, so its figures are those of the commit that holds it. The model parameters come from `make sizing-params`, generated at commit 55b5189 from sky130A, open_pdks 1.0.493 (3e0e31dcce85) with the combined model library that signoff loads. Every ENC figure below is computed by the sizing code from its equations. Short ngspice runs of the reset alone and of Mb's stack alone give their noise spectra and the reset's slope, which the code weights itself; the other runs named below check the equations. None of them is a run of the CSA.

## Operating point

The CSA schematic reads these sizes from `frontcells/sizing/csa_point.toml`.

| device | size | bias | note |
|---|---|---|---|
| M1 nfet_01v8 | 205 fingers of W 10 um, L 0.15 um | 220 uA | IC 0.025 at tt_hot, the largest current that the supply row leaves (220 uA) |
| M1c nfet_01v8 | 17 fingers of W 10 um, L 0.15 um | 220 uA | IC 0.3, Miller gain 0.86 on M1's overlap |
| M2 pfet_01v8 | W 209 um, L 2.0 um | 245 uA | V_DSsat 0.25 V at tt_hot, IC 6.3 |
| output sink nfet_01v8 | W 5.3 um, L 2.0 um | 25 uA | V_DSsat 0.25 V at tt_hot |
| Mb nfet_01v8 | 20 in series of W 0.5 um, L 10.0 um | Ib 4.62 nA nominal, 4.34 to 4.89 nA | IC 1.4 at the top of the spread |
| Mf reset pfet_01v8 | W 1.0 um, L 2.5 um | Ir = Ib - Is | gate on VSS, n-well on VDD, IC 0.03 |
| Cf | 8 units, bits of 1 and 2 units | 161 to 221 fF | cap_mim_m3_1 unit of 3.02 um, 20.07 fF |
| Cinj | 2 units | 40 fF |  |

## Budget

ENC at Cd 5 pF, 1 us CR-RC peaking preceded by the reset's high-pass, at the worst trim code, with Ib at the top of its spread (4.89 nA). The worst corner is ss_hot.

| term (e- rms) | tt_hot | ss_hot |
|---|---|---|
| M1 white | 130 | 132 |
| M1 1/f | 157 | 172 |
| M1c | 26 | 22 |
| M2 | 66 | 69 |
| output sink | 63 | 67 |
| Mb | 192 | 193 |
| reset | 146 | 146 |
| leakage 2qIs | 30 | 30 |
| total | **332** | **341** |
| worst code | 3 | 3 |
| against 350 (specification) | +18 (met) | +9 (met) |
| against 300 (our goal) | -32 (missed) | -41 (missed) |

Every corner, worst code, with the reset and Mb from the kit's model (as the agreement with the CSA's simulation will use) and with full shot noise 2qI for both:

| corner | code | ENC, kit's model | ENC, 2qI |
|---|---|---|---|
| tt_cold | 3 | 294 | 355 |
| tt_hot | 3 | 332 | 375 |
| ss_cold | 3 | 296 | 357 |
| ss_hot | 3 | 341 | 383 |
| ff_cold | 3 | 296 | 357 |
| ff_hot | 3 | 324 | 368 |
| sf_cold | 3 | 294 | 355 |
| sf_hot | 3 | 333 | 376 |
| fs_cold | 3 | 294 | 355 |
| fs_hot | 3 | 331 | 375 |

- The budget closes against 350 e- at every corner, and does not close against our goal of 300 e-. Mb and the reset are the two largest terms after M1, and both are set by the current that the return row needs.
- The reset's noise in the kit's model is 0.48 of 2qIr after the weighting at tt_hot, and Mb's stack gives 0.82 of 2qIb. The kit's pfet_01v8 gives less than full shot noise in weak inversion, and the nfet stack's noise rises above 1 MHz, where its inner nodes couple. The budget and the agreement with the CSA's simulation use the kit's model, and the 2qI column shows what full shot noise would give.
- To reach 300 e- at ss_hot, the terms must lose 162 e- in quadrature. M1 gives 217 e-, the parallel terms 244 e- and M2, M1c and the sink 99 e-. The parallel terms are set by the Ib that the return needs at the largest Cf (the table of the largest Cf below), and M1's terms are at the optimum of the sweep. The goal stays unmet with this figure.
- Scaled by the second simulations of the typical corner (M1 white x1.07, M1 1/f x1.06, M2 x0.97, sink x0.76), the worst corner would read 347 e-. This is an estimate for the agreement rows, not a figure of the sizing code.
- The parallel terms are weighted with the reset's high-pass at each code, tau_f = Cf n UT / Ir, which is 2.35 us at code 3 and tt_hot. The slope n UT is the one that a DC run of the reset gives (50.9 mV at tt_hot), not UT, because the kit's pfet_01v8 turns on more slowly than the EKV form with its n-well on VDD.

## Reset and Ib

The reset is picked from W/L 0.4 candidates by two runs of the kit's model at tt_hot and Ir 4.5 nA: the largest gate area whose charge coupling from OUT to IN changes the code 3 to code 0 ratio by at most 0.5%, and whose inversion coefficient stays at 1 or less at every corner.

| W (um) | L (um) | coupling (fF) | ratio error | largest IC | picked |
|---|---|---|---|---|---|
| 1.0 | 2.5 | -2.04 | 0.35% | 0.029 | yes |
| 2.0 | 5.0 | -8.12 | 1.38% | 0.024 |  |
| 4.0 | 10.0 | -32.29 | 5.48% | 0.021 |  |



The least Ir of the return formula, t = (Cf nUT/Ir) ln[(exp(u0) - 1)/(exp(u0/100) - 1)] with u0 = Q/(Cf nUT), for qfull at the largest Cf (221 fF) within 20 us. The slope nUT is measured by a DC run of the reset at each corner and n-well.

| corner | slope, n-well on VDD (mV) | least Ir (nA) | baseline (V) | slope, n-well on OUT (mV) | least Ir (nA) | baseline (V) |
|---|---|---|---|---|---|---|
| tt_cold | 41.5 | 3.82 | 1.079 | 51.5 | 4.26 | 0.923 |
| tt_hot | 50.9 | 4.23 | 0.904 | 60.5 | 4.66 | 0.706 |
| ss_cold | 41.5 | 3.82 | 1.090 | 51.6 | 4.26 | 0.935 |
| ss_hot | 51.1 | 4.24 | 0.915 | 60.8 | 4.68 | 0.719 |
| ff_cold | 41.5 | 3.82 | 1.069 | 51.5 | 4.26 | 0.910 |
| ff_hot | 50.7 | 4.22 | 0.893 | 60.0 | 4.64 | 0.693 |
| sf_cold | 41.5 | 3.82 | 1.118 | 51.5 | 4.26 | 0.968 |
| sf_hot | 50.9 | 4.23 | 0.943 | 60.7 | 4.68 | 0.752 |
| fs_cold | 41.6 | 3.82 | 1.040 | 51.5 | 4.26 | 0.877 |
| fs_hot | 51.0 | 4.23 | 0.865 | 59.2 | 4.61 | 0.661 |

A transient run of the reset, Mb (20 instances), Cf and the detector behind an ideal amplifier of gain 5e+03 checks the formula at each hot corner. The run is the checked figure: where it is longer than 20 us, Ir is raised by the ratio and the run repeated.

| corner | n-well | run | Ir (nA) | formula (us) | run (us) | baseline (V) | step (mV) |
|---|---|---|---|---|---|---|---|
| tt_hot | VDD | 1 | 4.231 | 19.96 | 19.63 | 0.901 | 226 |
| ss_hot | VDD | 1 | 4.239 | 19.96 | 19.64 | 0.912 | 226 |
| ff_hot | VDD | 1 | 4.223 | 19.95 | 19.62 | 0.889 | 226 |
| sf_hot | VDD | 1 | 4.228 | 19.96 | 19.63 | 0.940 | 226 |
| fs_hot | VDD | 1 | 4.233 | 19.96 | 19.63 | 0.862 | 226 |
| tt_hot | OUT | 1 | 4.663 | 20.04 | 19.38 | 0.708 | 226 |

- The lowest Ib that meets the return at every hot corner is 4.339 nA (Ir 4.239 nA plus Is). With the planned spread of ±6% the nominal Ib is 4.616 nA and the top of the spread 4.893 nA, which the budget carries.
- The spread that fits between the return and ENC rows, with Ib's low end held at 4.339 nA, is ±10.9% (ENC 350 e- at its top, worst corner).
- For ±10%, the worst corner is ss_hot at 348 e-; M2, M1c and the output sink give 99 e- together and the budget holds without a cut.
- With the n-well on OUT the slope is larger, so the least Ir rises by about 11% and the baseline falls by about 177 mV. The n-well stays on VDD.

Mb is a stack of W 0.5 um, L 10 um instances, W 0.42 um being avoided because it stops ngspice at L 20 um at the ss corners. Its noise at the top of the spread that Ir 4.5 nA would need comes from a .noise run of each stack alone at tt_hot, weighted by the ideal CR-RC; the fewest instances within 1% of the quietest stack are taken, with V_DSsat (EKV) at most 0.3 V at every corner.

| instances | largest V_DSsat (V) | ENC (e- rms) | share of 2qIb | picked |
|---|---|---|---|---|
| 6 | 0.14 | 213 | 0.76 |  |
| 10 | 0.15 | 205 | 0.71 |  |
| 14 | 0.16 | 203 | 0.69 |  |
| 20 | 0.17 | 201 | 0.67 | yes |
| 30 | 0.19 | 200 | 0.67 |  |

The largest Cf sets the Ir that the return needs (P9). For each bank, Ir is scaled from the formula at the hot corners by the ratio that the checks gave, and the ENC is taken at the top of Ib's spread at the worst corner. The largest Cf is held to about 225 fF.

| bank bits (units) | largest Cf (fF) | lowest Ib (nA) | top of spread (nA) | worst corner | ENC (e- rms) | fits |
|---|---|---|---|---|---|---|
| 1 and 1 | 201 | 4.13 | 4.66 | ss_hot | 337 | yes |
| 1 and 2 | 221 | 4.34 | 4.89 | ss_hot | 341 | yes |
| 1 and 3 | 241 | 4.55 | 5.13 | ss_hot | 346 | no |
| 2 and 3 | 261 | 4.76 | 5.37 | ss_hot | 350 | no |

The bank of 1 and 2 units is the largest that fits, and is the one drawn.

The 50 mV rule of the slide "Discharge Network (Reset)", R_F I_S >> 4kT/2q, on the reset as built at nominal Ib: R_F = nUT/Ir is 9.2 Mohm at fs_cold, so R_F I_S is 0.92 mV against 44 mV, the closest of the ten corners. The rule is not met at any corner. Even R_F I_S = 4kT/2q, with no margin, needs R_F of 436 Mohm, which this reset gives only at an Ir of 95 pA, and the return at the largest Cf would then take 802 us against 20 us. A reset that meets the return row cannot meet the rule, because the rule asks for an Ir no larger than Is while the return needs Ir near Q/(20 us).

## Input device

The sweep covers M1 widths of 100 to 8000 um in whole 10 um fingers, L of 0.15, 0.18, 0.25, 0.35, 0.5 um and currents of 150, 185, 220 uA up to 220 uA, with the other devices as above, at every corner and trim code. C_S is everything on IN but M1's own gate capacitance: Cd, Cf, Cinj, 50 fF of wiring, and M1's gate-drain overlap times the Miller gain that M1c leaves. The optimum of each Cd and corner:

| Cd (pF) | corner | W (um) | L (um) | I_D (uA) | IC | C_G/C_S | code | ENC | M1 white | M1 1/f | M1c | M2 | output sink | Mb | reset | leakage 2qIs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | tt_cold | 1040 | 0.15 | 220 | 0.075 | 0.587 | 3 | 234 | 31 | 82 | 13 | 18 | 19 | 171 | 128 | 30 |
| 1 | tt_hot | 850 | 0.15 | 220 | 0.06 | 0.476 | 3 | 261 | 40 | 78 | 14 | 21 | 20 | 192 | 146 | 30 |
| 1 | ss_cold | 1040 | 0.15 | 220 | 0.065 | 0.601 | 3 | 234 | 32 | 80 | 11 | 18 | 19 | 171 | 128 | 30 |
| 1 | ss_hot | 850 | 0.15 | 220 | 0.046 | 0.500 | 3 | 263 | 40 | 83 | 11 | 22 | 21 | 193 | 146 | 30 |
| 1 | ff_cold | 1040 | 0.15 | 185 | 0.053 | 0.572 | 3 | 235 | 31 | 83 | 16 | 19 | 21 | 171 | 127 | 30 |
| 1 | ff_hot | 850 | 0.15 | 220 | 0.082 | 0.450 | 3 | 260 | 39 | 74 | 19 | 20 | 20 | 192 | 146 | 30 |
| 1 | sf_cold | 1040 | 0.15 | 220 | 0.076 | 0.587 | 3 | 234 | 31 | 82 | 13 | 18 | 19 | 171 | 128 | 30 |
| 1 | sf_hot | 850 | 0.15 | 220 | 0.057 | 0.483 | 3 | 261 | 40 | 79 | 14 | 21 | 20 | 192 | 147 | 30 |
| 1 | fs_cold | 1040 | 0.15 | 220 | 0.076 | 0.585 | 3 | 234 | 30 | 82 | 13 | 18 | 19 | 171 | 128 | 30 |
| 1 | fs_hot | 850 | 0.15 | 220 | 0.062 | 0.471 | 3 | 261 | 39 | 78 | 14 | 21 | 20 | 193 | 146 | 30 |
| 2 | tt_cold | 1530 | 0.15 | 220 | 0.051 | 0.495 | 3 | 249 | 49 | 104 | 21 | 28 | 30 | 171 | 128 | 30 |
| 2 | tt_hot | 1260 | 0.15 | 220 | 0.04 | 0.402 | 3 | 277 | 65 | 103 | 23 | 34 | 32 | 192 | 146 | 30 |
| 2 | ss_cold | 1530 | 0.15 | 220 | 0.044 | 0.507 | 3 | 249 | 51 | 103 | 17 | 28 | 31 | 171 | 128 | 30 |
| 2 | ss_hot | 1260 | 0.15 | 220 | 0.031 | 0.424 | 3 | 280 | 66 | 110 | 18 | 35 | 34 | 193 | 146 | 30 |
| 2 | ff_cold | 1680 | 0.15 | 220 | 0.039 | 0.521 | 3 | 250 | 48 | 107 | 27 | 28 | 30 | 171 | 127 | 30 |
| 2 | ff_hot | 1140 | 0.15 | 220 | 0.061 | 0.349 | 3 | 275 | 62 | 98 | 29 | 32 | 30 | 192 | 146 | 30 |
| 2 | sf_cold | 1530 | 0.15 | 220 | 0.051 | 0.495 | 3 | 249 | 49 | 104 | 21 | 28 | 30 | 171 | 128 | 30 |
| 2 | sf_hot | 1260 | 0.15 | 220 | 0.038 | 0.408 | 3 | 277 | 65 | 103 | 23 | 34 | 33 | 192 | 147 | 30 |
| 2 | fs_cold | 1530 | 0.15 | 220 | 0.052 | 0.493 | 3 | 249 | 49 | 104 | 21 | 28 | 30 | 171 | 128 | 30 |
| 2 | fs_hot | 1260 | 0.15 | 220 | 0.042 | 0.398 | 3 | 277 | 64 | 103 | 23 | 33 | 32 | 193 | 146 | 30 |
| 3.3 | tt_cold | 2050 | 0.15 | 220 | 0.038 | 0.429 | 3 | 269 | 72 | 127 | 31 | 40 | 44 | 171 | 128 | 30 |
| 3.3 | tt_hot | 1530 | 0.15 | 220 | 0.033 | 0.319 | 3 | 301 | 92 | 131 | 32 | 48 | 46 | 192 | 146 | 30 |
| 3.3 | ss_cold | 2050 | 0.15 | 220 | 0.033 | 0.440 | 3 | 270 | 74 | 128 | 26 | 41 | 44 | 171 | 128 | 30 |
| 3.3 | ss_hot | 1530 | 0.15 | 220 | 0.026 | 0.336 | 3 | 306 | 94 | 142 | 25 | 50 | 48 | 193 | 146 | 30 |
| 3.3 | ff_cold | 2050 | 0.15 | 220 | 0.032 | 0.420 | 3 | 271 | 68 | 133 | 37 | 39 | 42 | 171 | 127 | 30 |
| 3.3 | ff_hot | 1530 | 0.15 | 220 | 0.045 | 0.301 | 3 | 297 | 91 | 121 | 42 | 46 | 44 | 192 | 146 | 30 |
| 3.3 | sf_cold | 2050 | 0.15 | 220 | 0.038 | 0.429 | 3 | 269 | 72 | 127 | 31 | 40 | 44 | 171 | 128 | 30 |
| 3.3 | sf_hot | 1530 | 0.15 | 220 | 0.031 | 0.324 | 3 | 301 | 93 | 131 | 32 | 48 | 46 | 192 | 147 | 30 |
| 3.3 | fs_cold | 2050 | 0.15 | 220 | 0.038 | 0.427 | 3 | 269 | 72 | 127 | 31 | 40 | 43 | 171 | 128 | 30 |
| 3.3 | fs_hot | 1530 | 0.15 | 220 | 0.035 | 0.316 | 3 | 301 | 92 | 131 | 32 | 47 | 46 | 193 | 146 | 30 |
| 5 | tt_cold | 2490 | 0.15 | 220 | 0.031 | 0.361 | 3 | 297 | 99 | 154 | 42 | 55 | 59 | 171 | 128 | 30 |
| 5 | tt_hot | 1860 | 0.15 | 220 | 0.027 | 0.267 | 3 | 336 | 128 | 163 | 45 | 66 | 63 | 192 | 146 | 30 |
| 5 | ss_cold | 2260 | 0.15 | 220 | 0.03 | 0.339 | 3 | 299 | 98 | 160 | 34 | 54 | 58 | 171 | 128 | 30 |
| 5 | ss_hot | 1860 | 0.15 | 220 | 0.021 | 0.281 | 3 | 344 | 130 | 178 | 35 | 69 | 66 | 193 | 146 | 30 |
| 5 | ff_cold | 2490 | 0.15 | 220 | 0.027 | 0.354 | 3 | 300 | 93 | 162 | 51 | 53 | 57 | 171 | 127 | 30 |
| 5 | ff_hot | 1860 | 0.15 | 220 | 0.037 | 0.252 | 3 | 330 | 127 | 149 | 59 | 63 | 61 | 192 | 146 | 30 |
| 5 | sf_cold | 2490 | 0.15 | 220 | 0.032 | 0.361 | 3 | 297 | 99 | 154 | 42 | 55 | 59 | 171 | 128 | 30 |
| 5 | sf_hot | 1860 | 0.15 | 220 | 0.026 | 0.271 | 3 | 337 | 129 | 164 | 45 | 67 | 64 | 192 | 147 | 30 |
| 5 | fs_cold | 2490 | 0.15 | 220 | 0.032 | 0.359 | 3 | 297 | 99 | 154 | 42 | 55 | 59 | 171 | 128 | 30 |
| 5 | fs_hot | 1860 | 0.15 | 220 | 0.029 | 0.264 | 3 | 335 | 128 | 163 | 45 | 65 | 63 | 193 | 146 | 30 |
| 7 | tt_cold | 2740 | 0.15 | 220 | 0.029 | 0.294 | 3 | 332 | 127 | 186 | 54 | 70 | 75 | 171 | 128 | 30 |
| 7 | tt_hot | 2260 | 0.15 | 220 | 0.023 | 0.239 | 0 | 382 | 177 | 197 | 60 | 90 | 85 | 189 | 141 | 29 |
| 7 | ss_cold | 2740 | 0.15 | 220 | 0.025 | 0.301 | 3 | 335 | 130 | 190 | 45 | 71 | 77 | 171 | 128 | 30 |
| 7 | ss_hot | 2260 | 0.15 | 220 | 0.017 | 0.251 | 0 | 393 | 180 | 216 | 48 | 94 | 89 | 190 | 141 | 29 |
| 7 | ff_cold | 3020 | 0.15 | 220 | 0.022 | 0.315 | 3 | 335 | 124 | 189 | 67 | 70 | 75 | 171 | 127 | 30 |
| 7 | ff_hot | 2050 | 0.15 | 220 | 0.034 | 0.206 | 0 | 373 | 172 | 184 | 77 | 85 | 80 | 189 | 141 | 29 |
| 7 | sf_cold | 2740 | 0.15 | 220 | 0.029 | 0.295 | 3 | 332 | 127 | 186 | 54 | 70 | 76 | 171 | 128 | 30 |
| 7 | sf_hot | 2260 | 0.15 | 220 | 0.021 | 0.243 | 0 | 383 | 179 | 198 | 60 | 91 | 86 | 189 | 141 | 29 |
| 7 | fs_cold | 2740 | 0.15 | 220 | 0.029 | 0.293 | 3 | 332 | 126 | 186 | 54 | 70 | 75 | 171 | 128 | 30 |
| 7 | fs_hot | 2260 | 0.15 | 220 | 0.023 | 0.236 | 0 | 381 | 177 | 197 | 60 | 90 | 85 | 189 | 141 | 29 |
| 10 | tt_cold | 3330 | 0.15 | 220 | 0.023 | 0.257 | 0 | 391 | 179 | 226 | 74 | 97 | 103 | 167 | 122 | 29 |
| 10 | tt_hot | 2740 | 0.15 | 220 | 0.019 | 0.206 | 0 | 457 | 242 | 242 | 82 | 122 | 116 | 189 | 141 | 29 |
| 10 | ss_cold | 3330 | 0.15 | 220 | 0.02 | 0.263 | 0 | 395 | 184 | 232 | 61 | 99 | 105 | 168 | 123 | 29 |
| 10 | ss_hot | 2740 | 0.15 | 220 | 0.014 | 0.217 | 0 | 472 | 245 | 265 | 65 | 128 | 121 | 190 | 141 | 29 |
| 10 | ff_cold | 3670 | 0.15 | 220 | 0.018 | 0.276 | 0 | 393 | 175 | 228 | 91 | 97 | 102 | 167 | 122 | 29 |
| 10 | ff_hot | 2490 | 0.15 | 220 | 0.028 | 0.178 | 0 | 445 | 235 | 224 | 104 | 115 | 109 | 189 | 141 | 29 |
| 10 | sf_cold | 3330 | 0.15 | 220 | 0.024 | 0.258 | 0 | 390 | 179 | 226 | 73 | 97 | 103 | 167 | 123 | 28 |
| 10 | sf_hot | 2490 | 0.15 | 220 | 0.019 | 0.192 | 0 | 458 | 239 | 250 | 80 | 121 | 115 | 189 | 141 | 29 |
| 10 | fs_cold | 3330 | 0.15 | 220 | 0.024 | 0.256 | 0 | 391 | 179 | 227 | 74 | 97 | 103 | 167 | 122 | 29 |
| 10 | fs_hot | 2740 | 0.15 | 220 | 0.019 | 0.204 | 0 | 456 | 241 | 242 | 82 | 121 | 115 | 189 | 141 | 29 |

![ENC against M1's width](sizing_enc.png)

The chosen M1 is the one with the least ENC at the worst corner for the specified Cd of 5 pF, with M1c at the inversion level (of 0.3, 1, 3) that gives the least ENC. Its C_G/C_S is 0.296 at tt_hot.

- The optima take L of 0.15 um and currents of 185, 220 uA.
- The full-ENC optimum has C_G/C_S of 0.18 to 0.60, between the white result of the check below (well under 1/3 in moderate inversion) and the 1/f result, C_G = C_S. It falls as Cd rises at every corner.

## Capacitive matching on the slide's problem

The slide "Input Transistor in CMOS" gives C_G = C_S/3 at minimum L in strong inversion and C_G toward zero in weak inversion, and asks what lies between. The check runs the slide's own problem with the sizing code's gm and C_G: white noise only, (C_S + C_G)^2/gm at fixed I_D of 220 uA, L 0.15 um, W swept.

| corner | C_S 5 fF | Cd 2 pF | Cd 5 pF | Cd 10 pF | passes |
|---|---|---|---|---|---|
| tt_cold | 0.313 at IC 69 | 0.111 at IC 0.36 | 0.075 at IC 0.20 | 0.055 at IC 0.13 | yes |
| tt_hot | 0.308 at IC 44 | 0.092 at IC 0.27 | 0.061 at IC 0.15 | 0.044 at IC 0.10 | yes |
| ss_cold | 0.311 at IC 59 | 0.105 at IC 0.33 | 0.071 at IC 0.19 | 0.051 at IC 0.12 | yes |
| ss_hot | 0.304 at IC 34 | 0.083 at IC 0.23 | 0.055 at IC 0.13 | 0.039 at IC 0.09 | **no** |
| ff_cold | 0.311 at IC 58 | 0.103 at IC 0.32 | 0.070 at IC 0.18 | 0.050 at IC 0.12 | yes |
| ff_hot | 0.312 at IC 60 | 0.104 at IC 0.31 | 0.069 at IC 0.18 | 0.050 at IC 0.12 | yes |
| sf_cold | 0.313 at IC 69 | 0.111 at IC 0.36 | 0.075 at IC 0.20 | 0.055 at IC 0.13 | yes |
| sf_hot | 0.307 at IC 42 | 0.090 at IC 0.26 | 0.060 at IC 0.15 | 0.043 at IC 0.10 | **no** |
| fs_cold | 0.313 at IC 69 | 0.111 at IC 0.36 | 0.075 at IC 0.20 | 0.055 at IC 0.13 | yes |
| fs_hot | 0.309 at IC 46 | 0.093 at IC 0.27 | 0.062 at IC 0.15 | 0.045 at IC 0.10 | yes |

The check fails at ss_hot (Cd 10 pF at IC 0.0904), sf_hot (Cd 10 pF at IC 0.0999). There the white optimum lies just below IC 0.1, at the edge of weak inversion, while its C_G/C_S stays well below 1/3 and falls as Cd rises. The bound is the usual edge of moderate inversion and is kept; the miss is listed.

The strong-inversion case must land within 10% of C_S/3 at IC 10 or more. At Cd of 2, 5 and 10 pF the optimum must lie in moderate inversion (0.1 to 10), at no more than 0.5 of C_S/3, and fall as Cd rises. A sizing code that used the strong-inversion gm everywhere lands on C_S/3 at every Cd and fails the second case (tests/test_sizing_model.py).

The specification's wording asks for an optimum near C_S/3 in weak inversion. The slide does not say that: C_S/3 is its strong-inversion result, and in weak inversion the white optimum moves toward C_G = 0. Our checks hold the slide's two limits, and the full-ENC optimum above reads against neither, because 1/f noise and the parallel terms move it.

## Model

The sizing code uses the EKV forms of the slides "Moderate Inversion" and "Gate Capacitance":

- IC = (L/W) I_D / I_spec, I_spec per square = 2 n mu Cox UT^2, and gm = I_D/(n UT) (sqrt(1 + 4 IC) - 1)/(2 IC).
- C_G = 2 c_ov W + Cox W L (gamma_c + (n - 1)/n (1 - gamma_c)). Our copy of the slide reads gamma_c = (3/2 + (sqrt(1 + 4 IC) + 1)/(3 IC^2))^(-2/3), which tends to 0.763 rather than 2/3 in strong inversion. The code uses the EKV charge form gamma_c = q(2q + 3)/(3(q + 1)^2) with q = (sqrt(1 + 4 IC) - 1)/2, which tends to 2/3 and to 0 like the slide's, because that is the limit of the long-channel charge model the rest of the slide rests on. The two forms differ by 1.2% in C_G at the chosen point, less than either differs from ngspice (below).
- Drain white noise excess x 4kT n gamma gm, with gamma from 1/2 (weak) to 2/3 (strong) and the excess factor taken from the kit at each L and IC. In weak inversion this is the share of full shot noise 2qI.
- Flicker noise S_v = K/(Cox W L f^alpha), with K and alpha from the .noise of one device.
- Every drain current noise of M2, M1c and the sink is referred to IN through gm1. M1c's is divided by (1 + n gm_c r_o1)^2, and its Miller gain on M1's overlap is gm1/(n gm_c + 1/r_o1).

Parameters at tt_hot, from `frontcells/sizing/kit_params.json` (fits of the EKV gm/I_D over each transfer curve, W 10 um, |V_DS| 0.5 V):

| device | L (um) | n (fit) | n (weak) | I_spec per square (nA) | V_T0 (V) | fit rms | share of 2qI, IC 0.01 | white excess, IC 0.1 | K (V2 F) | alpha | Cox (fF/um2) | c_ov (fF/um) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.15 | 1.35 | 1.26 | 649 | 0.633 | 0.06 | 2.26 | 2.07 | 1.02e-24 | 0.84 | 7.81 | 0.254 |
| nfet_01v8 | 0.18 | 1.60 | 1.54 | 1426 | 0.718 | 0.04 | 1.64 | 1.85 | 1.47e-24 | 0.84 | 7.81 | 0.254 |
| nfet_01v8 | 0.5 | 1.53 | 1.49 | 1372 | 0.644 | 0.04 | 1.63 | 1.86 | 2.27e-24 | 0.84 | 7.81 | 0.254 |
| nfet_01v8 | 10.0 | 1.51 | 1.52 | 1390 | 0.560 | 0.04 | 1.72 | 1.96 | 2.92e-24 | 0.84 | 7.81 | 0.254 |
| pfet_01v8 | 2.0 | 1.65 | 1.34 | 375 | 0.981 | 0.11 | 0.61 | 0.66 | 2.41e-24 | 1.00 | 7.46 | 0.077 |
| pfet_01v8 | 2.5 | 1.67 | 1.36 | 398 | 0.987 | 0.10 | 0.60 | 0.65 | 2.51e-24 | 1.00 | 7.46 | 0.077 |
| pfet_01v8 | 5.0 | 1.75 | 1.42 | 464 | 1.007 | 0.09 | 0.54 | 0.62 | 2.72e-24 | 1.00 | 7.46 | 0.077 |

In weak inversion the nfet_01v8 model gives 1.63 to 2.26 times full shot noise at the lengths above, and the pfet_01v8 model 0.54 to 0.61 times. The EKV fit leaves an rms error in gm/I_D of up to 6% for nfet_01v8 and 11% for pfet_01v8 over these lengths; the pfet's transfer curve has a second knee in moderate inversion that one EKV curve does not follow.

## Second simulations

| point | M1 | gm model (mS) | gm ngspice | gm error | C_in model (pF) | C_in, slide gamma_c | C_in ngspice | Cgg of .op | C_in error | Miller model | Miller ngspice | white ENC model | white ENC ngspice | 1/f ENC model | 1/f ENC ngspice |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| plan | W 1000 um, L 0.5 um, 220 uA | 4.29 | 4.18 | +2.6% | 2.22 | 2.16 | 2.77 | 2.07 | -19.8% | 0.73 | 0.87 | 115 | 124 | 180 | 194 |
| chosen | W 2050 um, L 0.15 um, 220 uA | 4.92 | 4.71 | +4.3% | 2.15 | 2.13 | 2.50 | 0.98 | -13.8% | 0.86 | 1.00 | 106 | 113 | 138 | 146 |

- ngspice: one run of M1 as 10 um fingers with its drain held by M1c at 0.5 V and M1c's drain on a 1.2 V source, at tt_hot; gm from the AC drain current at 1 kHz (the model's figure is gm1 n gm_c/(n gm_c + 1/r_o1), because M1's drain moves by the Miller gain and its output conductance takes part of gm1 back), C_in from the AC gate current at 1 MHz (every overlap and the Miller part that M1c leaves), the white level from the input-referred .noise above 10 MHz. The operating point's Cgg leaves the overlaps out.
- The white ENC of each point is weighted the same way on both sides (ideal CR-RC, C_T = Cd + Cf code 0 + Cinj + wiring + C_in). The model's C_G is low against ngspice, as the design review found at IC near 0.07, so the sizing ENC is optimistic on the series terms by about the C_in error plus the gm error. The agreement rows with the CSA's simulated ENC will list it.
- The 1/f ENC of each point takes the model's K and alpha at M1's L and IC, and on the ngspice side the input-referred spectrum less its white level, both weighted by the ideal CR-RC.
- M2 and the output sink, each alone at its current and at V_DS of its V_DSsat plus 50 mV, against the model (gm from EKV, the white level at 100 MHz, and the ENC term from the whole spectrum, referred to IN by M1's gm, ideal CR-RC, code 0):

| device | size | gm model (mS) | gm ngspice | white model (A2/Hz) | white ngspice | ENC term model | ENC term ngspice |
|---|---|---|---|---|---|---|---|
| M2 | W 208.8 um, L 2.0 um, 245 uA | 1.579 | 1.556 | 3.04e-23 | 2.98e-23 | 54 | 53 |
| output sink | W 5.3 um, L 2.0 um, 25 uA | 0.174 | 0.140 | 8.01e-24 | 6.23e-24 | 55 | 42 |

- The model's ENC term against the run: M2 +3% (gm +2%), output sink +31% (gm +24%). A positive figure means the budget counts that device pessimistically.
- The numeric weighting against the closed form of an ideal CR-RC: parallel 9.23632e-07 s against 9.23632e-07 s (e^2 tau/8), series 923632 against 923632 per s (e^2/(8 tau)), 1/f at alpha 1 3.69453 against 3.69453 (e^2/2), at alpha 0.84 25.3305 against 25.3305.
- The reset's high-pass at code 0 and tt_hot (tau_f 1.71 us) weights the parallel terms by 0.74, the series white by 1.62 and the 1/f by 1.32 in power; at code 3 (tau_f 2.35 us) by 0.80, 1.48 and 1.28.

## Run

The M1 sweep of this note evaluates 41400 worst-code points in 7.1 s, 5823 points a second of processor time on one core of a 2-core machine (`make sizing-benchmark` at commit df4904b). It is a benchmark, not a timed test.
