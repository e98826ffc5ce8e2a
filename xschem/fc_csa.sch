v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS MIRRORS} 0 -1520 0 0 0.6 0.6 {}
T {IREF 5 UA IN, 25 UA ON PREF, 12.5 UA TO THE SINK REFERENCE} 0 -1470 0 0 0.3 0.3 {}
T {CASCODE AND REPLICA BIAS} 1350 -1520 0 0 0.6 0.6 {}
T {GATE FILTERS} 0 -920 0 0 0.6 0.6 {}
T {LONG-L PSEUDO-RESISTOR AND MOS CAPACITOR ON EVERY BIAS GATE OF THE SIGNAL PATH} 0 -870 0 0 0.3 0.3 {}
T {INPUT DEVICE, FOLDED CASCODE AND OUTPUT SINK} 0 -370 0 0 0.6 0.6 {}
T {INPUT SINK AND RESET} 1000 -370 0 0 0.6 0.6 {}
T {MB IS 20 DEVICES IN SERIES} 1000 -320 0 0 0.3 0.3 {}
T {FEEDBACK ARRAY AND BANK SWITCHES} 2200 -370 0 0 0.6 0.6 {}
T {CF = 8 + TRIM0 + 2 TRIM1 UNITS, CINJ 2 UNITS} 2200 -320 0 0 0.3 0.3 {}
T {LIBRARY CELLS ARE READ FROM THEIR SPICE VIEWS} 2200 330 0 0 0.3 0.3 {}
N 20 -1320 80 -1320 {}
N 80 -1320 80 -1280 {}
N 200 -1220 200 -1190 {}
N 320 -1320 400 -1320 {}
N 400 -1320 480 -1320 {}
N 480 -1320 480 -1280 {}
N 600 -1410 600 -1380 {}
N 600 -1220 600 -1190 {}
N 930 -1320 930 -1280 {}
N 930 -1280 930 -1160 {}
N 1050 -1410 1050 -1380 {}
N 1050 -1220 1050 -1190 {}
N 930 -1130 960 -1130 {}
N 930 -1070 960 -1070 {}
N 930 -1040 930 -1010 {}
N 1420 -1290 1420 -1260 {}
N 1420 -1320 1420 -1290 {}
N 1380 -1290 1380 -1230 {}
N 1380 -1290 1420 -1290 {}
N 1420 -1200 1420 -1190 {}
N 1420 -1190 1420 -1170 {}
N 1380 -1190 1380 -1140 {}
N 1380 -1190 1420 -1190 {}
N 1420 -1110 1420 -1080 {}
N 1420 -1230 1450 -1230 {}
N 1420 -1140 1450 -1140 {}
N 1670 -1350 1670 -1320 {}
N 1670 -1260 1670 -1230 {}
N 1630 -1290 1630 -1230 {}
N 1630 -1230 1670 -1230 {}
N 1670 -1230 1670 -1200 {}
N 1670 -1200 1670 -1170 {}
N 1670 -1110 1670 -1080 {}
N 1670 -1290 1700 -1290 {}
N 1670 -1140 1700 -1140 {}
N 1920 -1350 1920 -1320 {}
N 1920 -1260 1920 -1230 {}
N 1880 -1290 1880 -1230 {}
N 1880 -1230 1920 -1230 {}
N 1920 -1230 1920 -1200 {}
N 1920 -1200 1920 -1170 {}
N 1920 -1110 1920 -1080 {}
N 1920 -1290 1950 -1290 {}
N 1920 -1140 1950 -1140 {}
N 2170 -1350 2170 -1320 {}
N 2170 -1260 2170 -1200 {}
N 2170 -1200 2170 -1170 {}
N 2130 -1200 2130 -1140 {}
N 2130 -1200 2170 -1200 {}
N 2170 -1110 2170 -1080 {}
N 2170 -1290 2200 -1290 {}
N 2170 -1140 2200 -1140 {}
N 2420 -1200 2420 -1170 {}
N 2380 -1200 2380 -1140 {}
N 2380 -1200 2420 -1200 {}
N 2420 -1230 2420 -1200 {}
N 2420 -1110 2420 -1080 {}
N 2420 -1140 2450 -1140 {}
N 120 -810 120 -780 {}
N 120 -750 150 -750 {}
N 120 -720 120 -700 {}
N 120 -700 120 -690 {}
N 80 -700 80 -660 {}
N 80 -700 120 -700 {}
N 120 -700 230 -700 {}
N 230 -700 230 -690 {}
N 230 -690 230 -630 {}
N 120 -660 150 -660 {}
N 120 -630 120 -580 {}
N 120 -580 270 -580 {}
N 270 -600 270 -580 {}
N 270 -690 300 -690 {}
N 270 -630 300 -630 {}
N 270 -740 270 -720 {}
N 270 -740 360 -740 {}
N 360 -740 360 -660 {}
N 360 -660 400 -660 {}
N 440 -690 440 -660 {}
N 440 -660 440 -630 {}
N 440 -630 440 -600 {}
N 570 -770 570 -750 {}
N 570 -770 720 -770 {}
N 720 -770 720 -750 {}
N 570 -720 600 -720 {}
N 570 -690 570 -680 {}
N 570 -680 570 -660 {}
N 530 -720 530 -680 {}
N 530 -680 570 -680 {}
N 570 -680 680 -680 {}
N 680 -720 680 -680 {}
N 680 -680 680 -660 {}
N 570 -600 570 -570 {}
N 570 -630 600 -630 {}
N 720 -720 750 -720 {}
N 720 -660 750 -660 {}
N 720 -630 720 -610 {}
N 720 -610 810 -610 {}
N 810 -660 810 -610 {}
N 810 -660 850 -660 {}
N 890 -690 890 -660 {}
N 890 -660 890 -630 {}
N 890 -630 890 -600 {}
N 1020 -810 1020 -780 {}
N 1020 -750 1050 -750 {}
N 1020 -720 1020 -700 {}
N 1020 -700 1020 -690 {}
N 980 -700 980 -660 {}
N 980 -700 1020 -700 {}
N 1020 -700 1130 -700 {}
N 1130 -700 1130 -690 {}
N 1130 -690 1130 -630 {}
N 1020 -660 1050 -660 {}
N 1020 -630 1020 -580 {}
N 1020 -580 1170 -580 {}
N 1170 -600 1170 -580 {}
N 1170 -690 1200 -690 {}
N 1170 -630 1200 -630 {}
N 1170 -740 1170 -720 {}
N 1170 -740 1260 -740 {}
N 1260 -740 1260 -660 {}
N 1260 -660 1300 -660 {}
N 1340 -660 1340 -630 {}
N 1340 -690 1340 -660 {}
N 1340 -720 1340 -690 {}
N 1470 -810 1470 -780 {}
N 1470 -750 1500 -750 {}
N 1470 -720 1470 -700 {}
N 1470 -700 1470 -690 {}
N 1430 -700 1430 -660 {}
N 1430 -700 1470 -700 {}
N 1470 -700 1580 -700 {}
N 1580 -700 1580 -690 {}
N 1580 -690 1580 -630 {}
N 1470 -660 1500 -660 {}
N 1470 -630 1470 -580 {}
N 1470 -580 1620 -580 {}
N 1620 -600 1620 -580 {}
N 1620 -690 1650 -690 {}
N 1620 -630 1650 -630 {}
N 1620 -740 1620 -720 {}
N 1620 -740 1710 -740 {}
N 1710 -740 1710 -660 {}
N 1710 -660 1750 -660 {}
N 1790 -660 1790 -630 {}
N 1790 -690 1790 -660 {}
N 1790 -720 1790 -690 {}
N 1920 -770 1920 -750 {}
N 1920 -770 2070 -770 {}
N 2070 -770 2070 -750 {}
N 1920 -720 1950 -720 {}
N 1920 -690 1920 -680 {}
N 1920 -680 1920 -660 {}
N 1880 -720 1880 -680 {}
N 1880 -680 1920 -680 {}
N 1920 -680 2030 -680 {}
N 2030 -720 2030 -680 {}
N 2030 -680 2030 -660 {}
N 1920 -600 1920 -570 {}
N 1920 -630 1950 -630 {}
N 2070 -720 2100 -720 {}
N 2070 -660 2100 -660 {}
N 2070 -630 2070 -610 {}
N 2070 -610 2160 -610 {}
N 2160 -660 2160 -610 {}
N 2160 -660 2200 -660 {}
N 2240 -690 2240 -660 {}
N 2240 -660 2240 -630 {}
N 2240 -630 2240 -600 {}
N 2370 -810 2370 -780 {}
N 2370 -750 2400 -750 {}
N 2370 -720 2370 -700 {}
N 2370 -700 2370 -690 {}
N 2330 -700 2330 -660 {}
N 2330 -700 2370 -700 {}
N 2370 -700 2480 -700 {}
N 2480 -700 2480 -690 {}
N 2480 -690 2480 -630 {}
N 2370 -660 2400 -660 {}
N 2370 -630 2370 -580 {}
N 2370 -580 2520 -580 {}
N 2520 -600 2520 -580 {}
N 2520 -690 2550 -690 {}
N 2520 -630 2550 -630 {}
N 2520 -740 2520 -720 {}
N 2520 -740 2610 -740 {}
N 2610 -740 2610 -660 {}
N 2610 -660 2650 -660 {}
N 2690 -690 2690 -660 {}
N 2690 -660 2690 -630 {}
N 2690 -630 2690 -600 {}
N 320 -210 320 -180 {}
N 320 -150 350 -150 {}
N 320 -120 320 -80 {}
N 320 -80 320 -30 {}
N 320 -80 460 -80 {}
N 460 -80 620 -80 {}
N 320 0 350 0 {}
N 320 30 320 60 {}
N 320 60 320 90 {}
N 180 120 280 120 {}
N 320 150 320 180 {}
N 320 120 350 120 {}
N 620 -50 650 -50 {}
N 620 -20 620 10 {}
N 620 10 620 40 {}
N 620 10 760 10 {}
N 620 70 650 70 {}
N 620 100 620 130 {}
N 620 130 620 160 {}
N 620 220 620 250 {}
N 620 190 650 190 {}
N 1120 -210 1120 -180 {}
N 1080 -150 1080 -90 {}
N 1080 -90 1080 -30 {}
N 1080 -30 1080 30 {}
N 1080 30 1080 90 {}
N 1080 90 1080 170 {}
N 1120 -150 1150 -150 {}
N 1120 -90 1150 -90 {}
N 1120 -30 1150 -30 {}
N 1120 30 1150 30 {}
N 1120 90 1150 90 {}
N 1150 -150 1150 -90 {}
N 1150 -90 1150 -30 {}
N 1150 -30 1150 30 {}
N 1150 30 1150 90 {}
N 1150 -240 1150 -150 {}
N 1120 120 1120 150 {}
N 1120 150 1230 150 {}
N 1230 -210 1230 150 {}
N 1230 -210 1290 -210 {}
N 1290 -210 1290 -180 {}
N 1250 -150 1250 -90 {}
N 1250 -90 1250 -30 {}
N 1250 -30 1250 30 {}
N 1250 30 1250 90 {}
N 1250 90 1250 170 {}
N 1290 -150 1320 -150 {}
N 1290 -90 1320 -90 {}
N 1290 -30 1320 -30 {}
N 1290 30 1320 30 {}
N 1290 90 1320 90 {}
N 1320 -150 1320 -90 {}
N 1320 -90 1320 -30 {}
N 1320 -30 1320 30 {}
N 1320 30 1320 90 {}
N 1320 -240 1320 -150 {}
N 1290 120 1290 150 {}
N 1290 150 1400 150 {}
N 1400 -210 1400 150 {}
N 1400 -210 1460 -210 {}
N 1460 -210 1460 -180 {}
N 1420 -150 1420 -90 {}
N 1420 -90 1420 -30 {}
N 1420 -30 1420 30 {}
N 1420 30 1420 90 {}
N 1420 90 1420 170 {}
N 1460 -150 1490 -150 {}
N 1460 -90 1490 -90 {}
N 1460 -30 1490 -30 {}
N 1460 30 1490 30 {}
N 1460 90 1490 90 {}
N 1490 -150 1490 -90 {}
N 1490 -90 1490 -30 {}
N 1490 -30 1490 30 {}
N 1490 30 1490 90 {}
N 1490 -240 1490 -150 {}
N 1460 120 1460 150 {}
N 1460 150 1570 150 {}
N 1570 -210 1570 150 {}
N 1570 -210 1630 -210 {}
N 1630 -210 1630 -180 {}
N 1590 -150 1590 -90 {}
N 1590 -90 1590 -30 {}
N 1590 -30 1590 30 {}
N 1590 30 1590 90 {}
N 1590 90 1590 170 {}
N 1630 -150 1660 -150 {}
N 1630 -90 1660 -90 {}
N 1630 -30 1660 -30 {}
N 1630 30 1660 30 {}
N 1630 90 1660 90 {}
N 1660 -150 1660 -90 {}
N 1660 -90 1660 -30 {}
N 1660 -30 1660 30 {}
N 1660 30 1660 90 {}
N 1660 -240 1660 -150 {}
N 1630 120 1630 150 {}
N 1080 170 1250 170 {}
N 1250 170 1420 170 {}
N 1420 170 1590 170 {}
N 1150 -240 1320 -240 {}
N 1320 -240 1490 -240 {}
N 1490 -240 1660 -240 {}
N 1920 -90 1920 -60 {}
N 1920 0 1920 30 {}
N 1920 -30 1950 -30 {}
N 2470 -90 2490 -90 {}
N 2490 -170 2490 -90 {}
N 2470 -70 2530 -70 {}
N 2530 -140 2530 -70 {}
N 2470 -50 2570 -50 {}
N 2570 -110 2570 -50 {}
N 2470 -30 2620 -30 {}
N 2330 30 2330 60 {}
N 2330 60 2370 60 {}
N 2370 30 2370 60 {}
N 2370 60 2370 90 {}
N 2870 -240 2870 -210 {}
N 2870 -180 2900 -180 {}
N 2870 -150 2870 -140 {}
N 2870 -140 2870 -130 {}
N 2830 -180 2830 -140 {}
N 2830 -140 2830 -100 {}
N 2770 -140 2830 -140 {}
N 2870 -140 2950 -140 {}
N 2870 -100 2900 -100 {}
N 2870 -70 2870 -40 {}
N 3120 -140 3150 -140 {}
N 3320 -140 3380 -140 {}
N 3120 -200 3120 -170 {}
N 3120 -200 3380 -200 {}
N 3380 -200 3380 -170 {}
N 3380 -200 3570 -200 {}
N 3570 -200 3570 -170 {}
N 3120 -110 3120 -80 {}
N 3120 -80 3380 -80 {}
N 3380 -110 3380 -80 {}
N 3420 -140 3470 -140 {}
N 3470 -140 3530 -140 {}
N 3570 -110 3570 -80 {}
N 3570 -140 3600 -140 {}
N 2870 40 2870 70 {}
N 2870 100 2900 100 {}
N 2870 130 2870 140 {}
N 2870 140 2870 150 {}
N 2830 100 2830 140 {}
N 2830 140 2830 180 {}
N 2770 140 2830 140 {}
N 2870 140 2950 140 {}
N 2870 180 2900 180 {}
N 2870 210 2870 240 {}
N 3120 140 3150 140 {}
N 3320 140 3380 140 {}
N 3120 80 3120 110 {}
N 3120 80 3380 80 {}
N 3380 80 3380 110 {}
N 3380 80 3570 80 {}
N 3570 80 3570 110 {}
N 3120 170 3120 200 {}
N 3120 200 3380 200 {}
N 3380 170 3380 200 {}
N 3420 140 3470 140 {}
N 3470 140 3530 140 {}
N 3570 170 3570 200 {}
N 3570 140 3600 140 {}
N 2670 -1140 2700 -1140 {}
N 2670 -1170 2630 -1170 {}
N 2630 -1170 2630 -1140 {}
N 2670 -1290 2700 -1290 {}
N 2920 -1290 2950 -1290 {}
N 2920 -1140 2950 -1140 {}
N 2920 -1170 2880 -1170 {}
N 2880 -1170 2880 -1140 {}
C {iopin.sym} -300 -1450 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -1400 0 0 {name=p2 lab=VSS}
C {ipin.sym} 20 -1320 0 0 {name=p8 lab=IREF}
C {fc_mirror_id_nfet_w3p15_l2_1to5.sym} 200 -1300 0 0 {name=XBN}
C {lab_pin.sym} 320 -1280 0 1 {name=l1 lab=VCX}
C {lab_pin.sym} 200 -1190 0 0 {name=l2 lab=VSS}
C {fc_mirror_cc_pfet_w10p45_l2_2to1.sym} 600 -1300 0 0 {name=XBP}
C {lab_pin.sym} 400 -1320 0 0 {name=l3 lab=PREF}
C {lab_pin.sym} 600 -1410 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 600 -1190 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 720 -1320 0 1 {name=l6 lab=VD5}
C {lab_pin.sym} 720 -1280 0 1 {name=l7 lab=VCP}
C {fc_mirror_cc_pfet_w2_l2_6to1.sym} 1050 -1300 0 0 {name=XBI}
C {lab_pin.sym} 930 -1280 0 0 {name=l8 lab=NBI}
C {lab_pin.sym} 1050 -1410 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1050 -1190 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1170 -1320 0 1 {name=l11 lab=VDB}
C {lab_pin.sym} 1170 -1280 0 1 {name=l12 lab=VCP}
C {sky130_fd_pr/nfet_01v8.sym} 910 -1130 0 0 {name=MBIC W=3.15 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 910 -1070 0 0 {name=MBIS W=3.15 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 890 -1130 0 0 {name=l13 lab=VCX}
C {lab_pin.sym} 890 -1070 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 960 -1130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 960 -1070 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 930 -1010 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1230 0 0 {name=MCCR W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1140 0 0 {name=MCR W=10 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -1320 0 1 {name=l21 lab=NCB}
C {lab_pin.sym} 1380 -1190 0 0 {name=l22 lab=N1R}
C {lab_pin.sym} 1420 -1080 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1450 -1230 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1450 -1140 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -1290 0 0 {name=M3D W=0.6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -1140 0 0 {name=M3S W=2.52 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 -1350 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1670 -1200 0 1 {name=l27 lab=VD3}
C {lab_pin.sym} 1630 -1140 0 0 {name=l28 lab=IREF}
C {lab_pin.sym} 1670 -1080 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1700 -1290 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1700 -1140 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1290 0 0 {name=MVPD W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1140 0 0 {name=MVPS W=1.58 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -1350 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 1920 -1200 0 1 {name=l33 lab=VCP}
C {lab_pin.sym} 1880 -1140 0 0 {name=l34 lab=IREF}
C {lab_pin.sym} 1920 -1080 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1950 -1290 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1950 -1140 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -1290 0 0 {name=MVNS W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -1140 0 0 {name=MVND W=0.55 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -1350 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 2130 -1290 0 0 {name=l39 lab=VCP}
C {lab_pin.sym} 2170 -1200 0 1 {name=l40 lab=VCN}
C {lab_pin.sym} 2170 -1080 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 2200 -1290 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 2200 -1140 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1140 0 0 {name=MBR W=0.5 L=10 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1230 0 1 {name=l44 lab=VDB}
C {lab_pin.sym} 2420 -1080 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 2450 -1140 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -750 0 0 {name=MG5I W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -660 0 0 {name=MG5Q W=20 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 250 -690 0 0 {name=MG5P1 W=0.55 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 250 -630 0 0 {name=MG5P2 W=0.55 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -660 0 0 {name=MG5C W=10 L=10 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -810 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 80 -750 0 0 {name=l62 lab=PREF}
C {lab_pin.sym} 150 -750 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 150 -660 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 120 -580 0 0 {name=l65 lab=VD5}
C {lab_pin.sym} 300 -690 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 300 -630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 360 -740 0 1 {name=l68 lab=VB5}
C {lab_pin.sym} 440 -600 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 -630 0 0 {name=MG4I W=0.55 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 550 -720 0 0 {name=MG4Q W=20 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -660 0 0 {name=MG4P1 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -720 0 0 {name=MG4P2 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 870 -660 0 0 {name=MG4C W=10 L=10 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -770 0 0 {name=l71 lab=VCN}
C {lab_pin.sym} 600 -720 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 530 -630 0 0 {name=l73 lab=IREF}
C {lab_pin.sym} 570 -570 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 600 -630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 750 -720 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 750 -660 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 810 -610 0 1 {name=l78 lab=VB4}
C {lab_pin.sym} 890 -600 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -750 0 0 {name=MG2I W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -660 0 0 {name=MG2Q W=20 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -690 0 0 {name=MG2P1 W=0.55 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -630 0 0 {name=MG2P2 W=0.55 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -660 0 0 {name=MG2C W=10 L=10 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -810 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 980 -750 0 0 {name=l82 lab=PREF}
C {lab_pin.sym} 1050 -750 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1050 -660 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1020 -580 0 0 {name=l85 lab=PREF}
C {lab_pin.sym} 1200 -690 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1200 -630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1260 -740 0 1 {name=l88 lab=VB2}
C {lab_pin.sym} 1340 -720 0 1 {name=l89 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -750 0 0 {name=MG3I W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -660 0 0 {name=MG3Q W=20 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -690 0 0 {name=MG3P1 W=0.55 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -630 0 0 {name=MG3P2 W=0.55 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1770 -660 0 0 {name=MG3C W=10 L=10 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -810 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1430 -750 0 0 {name=l92 lab=PREF}
C {lab_pin.sym} 1500 -750 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1500 -660 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1470 -580 0 0 {name=l95 lab=VD3}
C {lab_pin.sym} 1650 -690 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 1650 -630 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1710 -740 0 1 {name=l98 lab=VB3}
C {lab_pin.sym} 1790 -720 0 1 {name=l99 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -630 0 0 {name=MGCI W=0.55 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -720 0 0 {name=MGCQ W=20 L=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -660 0 0 {name=MGCP1 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -720 0 0 {name=MGCP2 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -660 0 0 {name=MGCC W=10 L=10 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -770 0 0 {name=l101 lab=NCB}
C {lab_pin.sym} 1950 -720 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 1880 -630 0 0 {name=l103 lab=IREF}
C {lab_pin.sym} 1920 -570 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1950 -630 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2100 -720 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 2100 -660 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2160 -610 0 1 {name=l108 lab=VBC}
C {lab_pin.sym} 2240 -600 0 1 {name=l109 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -750 0 0 {name=MGBI W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -660 0 0 {name=MGBQ W=20 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -690 0 0 {name=MGBP1 W=0.55 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -630 0 0 {name=MGBP2 W=0.55 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2670 -660 0 0 {name=MGBC W=10 L=10 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 -810 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 2330 -750 0 0 {name=l112 lab=PREF}
C {lab_pin.sym} 2400 -750 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2400 -660 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 2370 -580 0 0 {name=l115 lab=VDB}
C {lab_pin.sym} 2550 -690 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 2550 -630 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 2610 -740 0 1 {name=l118 lab=VBB}
C {lab_pin.sym} 2690 -600 0 1 {name=l119 lab=VSS}
C {ipin.sym} 180 120 0 0 {name=p3 lab=IN}
C {opin.sym} 760 10 0 0 {name=p4 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M1 W=10 L=0.15 nf=1 mult=205 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1C W=10 L=0.15 nf=1 mult=17 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M2 W=10.45 L=2 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=M3 W=10 L=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 70 0 0 {name=M4 W=1.31 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 190 0 0 {name=M5 W=1.31 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -210 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l162 lab=VB2}
C {lab_pin.sym} 350 -150 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 460 -80 0 0 {name=l164 lab=FOLD}
C {lab_pin.sym} 280 0 0 0 {name=l165 lab=VBC}
C {lab_pin.sym} 350 0 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 320 60 0 1 {name=l167 lab=N1}
C {lab_pin.sym} 320 180 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 350 120 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 580 -50 0 0 {name=l170 lab=VB3}
C {lab_pin.sym} 650 -50 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 580 70 0 0 {name=l172 lab=VB4}
C {lab_pin.sym} 650 70 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 620 130 0 1 {name=l174 lab=N4}
C {lab_pin.sym} 580 190 0 0 {name=l175 lab=VB5}
C {lab_pin.sym} 620 250 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 650 190 0 1 {name=l177 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -150 0 0 {name=MB1 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -90 0 0 {name=MB2 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -30 0 0 {name=MB3 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 30 0 0 {name=MB4 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 90 0 0 {name=MB5 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1270 -150 0 0 {name=MB6 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1270 -90 0 0 {name=MB7 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1270 -30 0 0 {name=MB8 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1270 30 0 0 {name=MB9 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1270 90 0 0 {name=MB10 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -150 0 0 {name=MB11 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -90 0 0 {name=MB12 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -30 0 0 {name=MB13 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 30 0 0 {name=MB14 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 90 0 0 {name=MB15 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1610 -150 0 0 {name=MB16 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1610 -90 0 0 {name=MB17 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1610 -30 0 0 {name=MB18 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1610 30 0 0 {name=MB19 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1610 90 0 0 {name=MB20 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -30 0 0 {name=MF W=1 L=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -210 0 0 {name=l191 lab=IN}
C {lab_pin.sym} 1080 170 0 0 {name=l192 lab=VBB}
C {lab_pin.sym} 1660 -240 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1630 150 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 1920 -90 0 1 {name=l195 lab=OUT}
C {lab_pin.sym} 1920 30 0 1 {name=l196 lab=IN}
C {lab_pin.sym} 1880 -30 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 1950 -30 0 1 {name=l198 lab=VDD}
C {fc_capbank_cf8_b1_b2_inj2.sym} 2350 -50 0 0 {name=XCF}
C {ipin.sym} 2620 -30 0 1 {name=p5 lab=TP}
C {lab_pin.sym} 2230 -50 0 0 {name=l211 lab=IN}
C {lab_pin.sym} 2490 -170 0 1 {name=l212 lab=OUT}
C {lab_pin.sym} 2530 -140 0 1 {name=l213 lab=P0}
C {lab_pin.sym} 2570 -110 0 1 {name=l214 lab=P1}
C {lab_pin.sym} 2370 90 0 0 {name=l215 lab=VSS}
C {ipin.sym} 2770 -140 0 0 {name=p6 lab=TRIM0}
C {sky130_fd_pr/pfet_01v8.sym} 2850 -180 0 0 {name=MIP0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2850 -100 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -140 0 0 {name=MSN0 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -140 2 0 {name=MSP0 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3550 -140 0 0 {name=MST0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 -240 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 2900 -180 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 2950 -140 0 1 {name=l223 lab=TB0}
C {lab_pin.sym} 2900 -100 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 2870 -40 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 3080 -140 0 0 {name=l226 lab=TRIM0}
C {lab_pin.sym} 3150 -140 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 3320 -140 0 0 {name=l228 lab=VDD}
C {lab_pin.sym} 3120 -200 0 0 {name=l229 lab=P0}
C {lab_pin.sym} 3120 -80 0 0 {name=l230 lab=OUT}
C {lab_pin.sym} 3470 -140 0 0 {name=l231 lab=TB0}
C {lab_pin.sym} 3570 -80 0 0 {name=l232 lab=VSS}
C {lab_pin.sym} 3600 -140 0 1 {name=l233 lab=VSS}
C {ipin.sym} 2770 140 0 0 {name=p7 lab=TRIM1}
C {sky130_fd_pr/pfet_01v8.sym} 2850 100 0 0 {name=MIP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2850 180 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 140 0 0 {name=MSN1 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 140 2 0 {name=MSP1 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3550 140 0 0 {name=MST1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 40 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 2900 100 0 1 {name=l242 lab=VDD}
C {lab_pin.sym} 2950 140 0 1 {name=l243 lab=TB1}
C {lab_pin.sym} 2900 180 0 1 {name=l244 lab=VSS}
C {lab_pin.sym} 2870 240 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 3080 140 0 0 {name=l246 lab=TRIM1}
C {lab_pin.sym} 3150 140 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 3320 140 0 0 {name=l248 lab=VDD}
C {lab_pin.sym} 3120 80 0 0 {name=l249 lab=P1}
C {lab_pin.sym} 3120 200 0 0 {name=l250 lab=OUT}
C {lab_pin.sym} 3470 140 0 0 {name=l251 lab=TB1}
C {lab_pin.sym} 3570 200 0 0 {name=l252 lab=VSS}
C {lab_pin.sym} 3600 140 0 1 {name=l253 lab=VSS}
C {code_shown.sym} 2200 400 0 0 {name=LIBRARY only_toplevel=true place=header value=".include fc_mirror_id_nfet_w3p15_l2_1to5.spice
.include fc_mirror_cc_pfet_w10p45_l2_2to1.spice
.include fc_mirror_cc_pfet_w2_l2_6to1.spice
.include fc_capbank_cf8_b1_b2_inj2.spice"}
C {sky130_fd_pr/nfet_01v8.sym} 2650 -1140 0 0 {name=MD5 W=1.31 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2670 -1170 0 1 {name=lmd5d lab=VD5}
C {lab_pin.sym} 2670 -1110 0 0 {name=lmd5s lab=VSS}
C {lab_pin.sym} 2700 -1140 0 1 {name=lmd5b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2650 -1290 0 0 {name=MPC W=2.61 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2670 -1260 0 1 {name=lmpcd lab=NCB}
C {lab_pin.sym} 2670 -1320 0 0 {name=lmpcs lab=VDD}
C {lab_pin.sym} 2700 -1290 0 1 {name=lmpcb lab=VDD}
C {lab_pin.sym} 2630 -1290 0 0 {name=lmpcg lab=PREF}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -1290 0 0 {name=MVXS W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -1260 0 1 {name=lmvxsd lab=VCX}
C {lab_pin.sym} 2920 -1320 0 0 {name=lmvxss lab=VDD}
C {lab_pin.sym} 2950 -1290 0 1 {name=lmvxsb lab=VDD}
C {lab_pin.sym} 2880 -1290 0 0 {name=lmvxsg lab=VCP}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -1140 0 0 {name=MVXD W=0.55 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -1170 0 1 {name=lmvxdd lab=VCX}
C {lab_pin.sym} 2920 -1110 0 0 {name=lmvxds lab=VSS}
C {lab_pin.sym} 2950 -1140 0 1 {name=lmvxdb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 100 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 70 0 1 {name=lccc0 lab=OUT}
C {lab_pin.sym} 840 130 0 0 {name=lccc1 lab=VSS}
T {CC SETS THE PHASE MARGIN WITH A LIGHT LOAD ON OUT} 700 170 0 0 0.3 0.3 {}
