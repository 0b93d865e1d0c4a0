v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------
cliresa_bias.sch : constant-gm nanoamp bias
---------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=PD_BAT}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=IZCD}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=ILIFT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=GN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VBAT}
T {PMOS mirror 1:1, long L for matching} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=MP2 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=GP}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=GP}
C {lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MN1 W=8.0 L=4.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=GN}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=GN}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {W/L 2 keeps 5 nA in weak inversion} 560 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MN2a W=8.0 L=4.0 nf=1 mult=4 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=GP}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=GN}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {K = 4, four matched units (mult=4)} 820 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1820 0 0 0 {name=R1 W=0.5 L=2350.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l29 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 1820 30 0 0 {name=l30 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1800 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {eight segments, about 11.8 Mohm} 1860 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=R2 W=0.5 L=2350.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 190 0 0 {name=l32 sig_type=std_logic lab=R1}
C {lab_pin.sym} 0 250 0 0 {name=l33 sig_type=std_logic lab=R2}
C {lab_pin.sym} -20 220 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 220 0 0 {name=R3 W=0.5 L=2350.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 190 0 0 {name=l35 sig_type=std_logic lab=R2}
C {lab_pin.sym} 260 250 0 0 {name=l36 sig_type=std_logic lab=R3}
C {lab_pin.sym} 240 220 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 220 0 0 {name=R4 W=0.5 L=2350.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 190 0 0 {name=l38 sig_type=std_logic lab=R3}
C {lab_pin.sym} 520 250 0 0 {name=l39 sig_type=std_logic lab=R4}
C {lab_pin.sym} 500 220 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 220 0 0 {name=R5 W=0.5 L=2350.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 190 0 0 {name=l41 sig_type=std_logic lab=R4}
C {lab_pin.sym} 780 250 0 0 {name=l42 sig_type=std_logic lab=R5}
C {lab_pin.sym} 760 220 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 220 0 0 {name=R6 W=0.5 L=2350.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 190 0 0 {name=l44 sig_type=std_logic lab=R5}
C {lab_pin.sym} 1040 250 0 0 {name=l45 sig_type=std_logic lab=R6}
C {lab_pin.sym} 1020 220 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 220 0 0 {name=R7 W=0.5 L=2350.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 190 0 0 {name=l47 sig_type=std_logic lab=R6}
C {lab_pin.sym} 1300 250 0 0 {name=l48 sig_type=std_logic lab=R7}
C {lab_pin.sym} 1280 220 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 220 0 0 {name=R8 W=0.5 L=2350.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 190 0 0 {name=l50 sig_type=std_logic lab=R7}
C {lab_pin.sym} 1560 250 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 220 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 220 0 0 {name=CC W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 0 {name=l53 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1820 250 0 0 {name=l54 sig_type=std_logic lab=GP}
T {dominant pole below the zero of the resistor capacitance} 1860 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MOZ W=7.4 L=4.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l55 sig_type=std_logic lab=IZCD}
C {lab_pin.sym} -20 440 0 0 {name=l56 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 470 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {5 nA at the higher drain voltage} 40 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 440 0 0 {name=MOL W=3.1 L=4.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l59 sig_type=std_logic lab=ILIFT}
C {lab_pin.sym} 240 440 0 0 {name=l60 sig_type=std_logic lab=GN}
C {lab_pin.sym} 280 470 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 440 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {2 nA} 300 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 440 0 0 {name=MIP W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 470 0 0 {name=l63 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 500 440 0 0 {name=l64 sig_type=std_logic lab=PD_BAT}
C {lab_pin.sym} 540 410 0 0 {name=l65 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 540 440 0 0 {name=l66 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 440 0 0 {name=MIN W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l67 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 760 440 0 0 {name=l68 sig_type=std_logic lab=PD_BAT}
C {lab_pin.sym} 800 470 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 440 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 440 0 0 {name=MPDP W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 470 0 0 {name=l71 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1020 440 0 0 {name=l72 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1060 410 0 0 {name=l73 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1060 440 0 0 {name=l74 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 440 0 0 {name=MPDN W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l75 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1280 440 0 0 {name=l76 sig_type=std_logic lab=PD_BAT}
C {lab_pin.sym} 1320 470 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 440 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 440 0 0 {name=MKP W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 470 0 0 {name=l79 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1540 440 0 0 {name=l80 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1580 410 0 0 {name=l81 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1580 440 0 0 {name=l82 sig_type=std_logic lab=VBAT}
T {preset in power-down} 1600 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 440 0 0 {name=MKC W=2 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 470 0 0 {name=l83 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1800 440 0 0 {name=l84 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1840 410 0 0 {name=l85 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1840 440 0 0 {name=l86 sig_type=std_logic lab=VBAT}
T {couples KICK up with a supply ramp} 1860 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 660 0 0 {name=MKD W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l87 sig_type=std_logic lab=KICK}
C {lab_pin.sym} -20 660 0 0 {name=l88 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 690 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {clears KICK once the core runs} 40 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 660 0 0 {name=MSU W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l91 sig_type=std_logic lab=GP}
C {lab_pin.sym} 240 660 0 0 {name=l92 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 280 690 0 0 {name=l93 sig_type=std_logic lab=SU}
C {lab_pin.sym} 280 660 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 660 0 0 {name=MSE W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l95 sig_type=std_logic lab=SU}
C {lab_pin.sym} 500 660 0 0 {name=l96 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 540 690 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 660 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 660 0 0 {name=CPDB model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 630 0 0 {name=l99 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 780 690 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {slows PDB, which the PD_BAT edge otherwise kicks past VBAT} 820 700 0 0 0.15 0.15 {}
C {capa.sym} 0 1000 0 0 {name=CWGN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 970 0 0 {name=l101 sig_type=std_logic lab=GN}
C {lab_pin.sym} 0 1030 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {capa.sym} 160 1000 0 0 {name=CWGP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 160 970 0 0 {name=l103 sig_type=std_logic lab=GP}
C {lab_pin.sym} 160 1030 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {capa.sym} 320 1000 0 0 {name=CWSRC m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 970 0 0 {name=l105 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 320 1030 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {capa.sym} 480 1000 0 0 {name=CWIZCD m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 970 0 0 {name=l107 sig_type=std_logic lab=IZCD}
C {lab_pin.sym} 480 1030 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {capa.sym} 640 1000 0 0 {name=CWILIFT m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 970 0 0 {name=l109 sig_type=std_logic lab=ILIFT}
C {lab_pin.sym} 640 1030 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {capa.sym} 800 1000 0 0 {name=CWPDB m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 970 0 0 {name=l111 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 800 1030 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {capa.sym} 960 1000 0 0 {name=CWKICK m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 970 0 0 {name=l113 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 960 1030 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {capa.sym} 1120 1000 0 0 {name=CWSU m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 970 0 0 {name=l115 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1120 1030 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {estimated wire loads} 0 1070 0 0 0.2 0.2 {}
