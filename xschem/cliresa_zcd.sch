v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------
cliresa_zcd.sch : common-gate zero-crossing detector
---------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=VC}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=BOOST_BAT}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=ZB0_BAT}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=ZB1_BAT}
C {ipin.sym} -300 -20 0 0 {name=p8 lab=PD_BAT}
C {opin.sym} -300 20 0 0 {name=p9 lab=ZC_BAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPREFA W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VBAT}
T {two units take the 5 nA of the bias} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=MPREFB W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MPREP W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=VG}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VBAT}
T {one unit, 2.5 nA} 560 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MNREP W=3.0 L=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=VG}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=VG}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {replica of MNIN in its own p-well} 820 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=MNIN W=3.0 L=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=D}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VC}
T {isolated p-well on VC, deep n-well on VBAT} 1080 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MPLOAD W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=D}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VBAT}
T {matches MPREP} 1340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 1560 0 0 0 {name=DPWIN model=model__parasitic__diode_pw2dn area=60 perim=32 spiceprefix=X}
C {lab_pin.sym} 1560 30 0 0 {name=l25 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1560 -30 0 0 {name=l26 sig_type=std_logic lab=VBAT}
T {p-well of MNIN} 1600 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 1820 0 0 0 {name=DPWREP model=model__parasitic__diode_pw2dn area=60 perim=32 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -30 0 0 {name=l28 sig_type=std_logic lab=VBAT}
T {p-well of MNREP} 1860 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 0 220 0 0 {name=DDNW model=model__parasitic__diode_ps2dn area=240 perim=64 spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 190 0 0 {name=l30 sig_type=std_logic lab=VBAT}
T {deep n-well of both} 40 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 220 0 0 {name=MPHYS0 W=2 L=20.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l31 sig_type=std_logic lab=HY1}
C {lab_pin.sym} 240 220 0 0 {name=l32 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 280 190 0 0 {name=l33 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 280 220 0 0 {name=l34 sig_type=std_logic lab=VBAT}
T {series stack for about 0.2 nA, a few mV at base current} 300 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 220 0 0 {name=MPHYS1 W=2 L=20.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 250 0 0 {name=l35 sig_type=std_logic lab=HY2}
C {lab_pin.sym} 500 220 0 0 {name=l36 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 190 0 0 {name=l37 sig_type=std_logic lab=HY1}
C {lab_pin.sym} 540 220 0 0 {name=l38 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 220 0 0 {name=MPHYS2 W=2 L=20.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 250 0 0 {name=l39 sig_type=std_logic lab=HY3}
C {lab_pin.sym} 760 220 0 0 {name=l40 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 800 190 0 0 {name=l41 sig_type=std_logic lab=HY2}
C {lab_pin.sym} 800 220 0 0 {name=l42 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 220 0 0 {name=MPHYS3 W=2 L=20.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 250 0 0 {name=l43 sig_type=std_logic lab=HY4}
C {lab_pin.sym} 1020 220 0 0 {name=l44 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 190 0 0 {name=l45 sig_type=std_logic lab=HY3}
C {lab_pin.sym} 1060 220 0 0 {name=l46 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 220 0 0 {name=MPHYS4 W=2 L=20.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 250 0 0 {name=l47 sig_type=std_logic lab=HY5}
C {lab_pin.sym} 1280 220 0 0 {name=l48 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1320 190 0 0 {name=l49 sig_type=std_logic lab=HY4}
C {lab_pin.sym} 1320 220 0 0 {name=l50 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 220 0 0 {name=MPHYS5 W=2 L=20.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 250 0 0 {name=l51 sig_type=std_logic lab=HY6}
C {lab_pin.sym} 1540 220 0 0 {name=l52 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1580 190 0 0 {name=l53 sig_type=std_logic lab=HY5}
C {lab_pin.sym} 1580 220 0 0 {name=l54 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 220 0 0 {name=MPHYS6 W=2 L=20.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 250 0 0 {name=l55 sig_type=std_logic lab=HY7}
C {lab_pin.sym} 1800 220 0 0 {name=l56 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1840 190 0 0 {name=l57 sig_type=std_logic lab=HY6}
C {lab_pin.sym} 1840 220 0 0 {name=l58 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 440 0 0 {name=MPHYS7 W=2 L=20.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l59 sig_type=std_logic lab=HY}
C {lab_pin.sym} -20 440 0 0 {name=l60 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 410 0 0 {name=l61 sig_type=std_logic lab=HY7}
C {lab_pin.sym} 20 440 0 0 {name=l62 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 440 0 0 {name=MPHYSW W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 470 0 0 {name=l63 sig_type=std_logic lab=D}
C {lab_pin.sym} 240 440 0 0 {name=l64 sig_type=std_logic lab=G}
C {lab_pin.sym} 280 410 0 0 {name=l65 sig_type=std_logic lab=HY}
C {lab_pin.sym} 280 440 0 0 {name=l66 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 440 0 0 {name=MPREPB0 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 470 0 0 {name=l67 sig_type=std_logic lab=REPB}
C {lab_pin.sym} 500 440 0 0 {name=l68 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 410 0 0 {name=l69 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 540 440 0 0 {name=l70 sig_type=std_logic lab=VBAT}
T {4 units for 10 nA, twice that on ZB1} 560 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 440 0 0 {name=MPREPB1 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l71 sig_type=std_logic lab=REPB}
C {lab_pin.sym} 760 440 0 0 {name=l72 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 800 410 0 0 {name=l73 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 800 440 0 0 {name=l74 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 440 0 0 {name=MPREPB2 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 470 0 0 {name=l75 sig_type=std_logic lab=REPB}
C {lab_pin.sym} 1020 440 0 0 {name=l76 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 410 0 0 {name=l77 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1060 440 0 0 {name=l78 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 440 0 0 {name=MPREPB3 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l79 sig_type=std_logic lab=REPB}
C {lab_pin.sym} 1280 440 0 0 {name=l80 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1320 410 0 0 {name=l81 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1320 440 0 0 {name=l82 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 440 0 0 {name=MPREPBSW W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 470 0 0 {name=l83 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1540 440 0 0 {name=l84 sig_type=std_logic lab=BOOSTN}
C {lab_pin.sym} 1580 410 0 0 {name=l85 sig_type=std_logic lab=REPB}
C {lab_pin.sym} 1580 440 0 0 {name=l86 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 440 0 0 {name=MPREPZ00 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 470 0 0 {name=l87 sig_type=std_logic lab=REPZ0}
C {lab_pin.sym} 1800 440 0 0 {name=l88 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1840 410 0 0 {name=l89 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1840 440 0 0 {name=l90 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 660 0 0 {name=MPREPZ01 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l91 sig_type=std_logic lab=REPZ0}
C {lab_pin.sym} -20 660 0 0 {name=l92 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 630 0 0 {name=l93 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 20 660 0 0 {name=l94 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 660 0 0 {name=MPREPZ02 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 690 0 0 {name=l95 sig_type=std_logic lab=REPZ0}
C {lab_pin.sym} 240 660 0 0 {name=l96 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 280 630 0 0 {name=l97 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 280 660 0 0 {name=l98 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 660 0 0 {name=MPREPZ03 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l99 sig_type=std_logic lab=REPZ0}
C {lab_pin.sym} 500 660 0 0 {name=l100 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 630 0 0 {name=l101 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 540 660 0 0 {name=l102 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 660 0 0 {name=MPREPZ0SW W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l103 sig_type=std_logic lab=VG}
C {lab_pin.sym} 760 660 0 0 {name=l104 sig_type=std_logic lab=Z0N}
C {lab_pin.sym} 800 630 0 0 {name=l105 sig_type=std_logic lab=REPZ0}
C {lab_pin.sym} 800 660 0 0 {name=l106 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 660 0 0 {name=MPREPZ10 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l107 sig_type=std_logic lab=REPZ1}
C {lab_pin.sym} 1020 660 0 0 {name=l108 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 630 0 0 {name=l109 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1060 660 0 0 {name=l110 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 660 0 0 {name=MPREPZ11 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 690 0 0 {name=l111 sig_type=std_logic lab=REPZ1}
C {lab_pin.sym} 1280 660 0 0 {name=l112 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1320 630 0 0 {name=l113 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1320 660 0 0 {name=l114 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 660 0 0 {name=MPREPZ12 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 690 0 0 {name=l115 sig_type=std_logic lab=REPZ1}
C {lab_pin.sym} 1540 660 0 0 {name=l116 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1580 630 0 0 {name=l117 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1580 660 0 0 {name=l118 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 660 0 0 {name=MPREPZ13 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 690 0 0 {name=l119 sig_type=std_logic lab=REPZ1}
C {lab_pin.sym} 1800 660 0 0 {name=l120 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1840 630 0 0 {name=l121 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1840 660 0 0 {name=l122 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 880 0 0 {name=MPREPZ14 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l123 sig_type=std_logic lab=REPZ1}
C {lab_pin.sym} -20 880 0 0 {name=l124 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 850 0 0 {name=l125 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 20 880 0 0 {name=l126 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 880 0 0 {name=MPREPZ15 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 910 0 0 {name=l127 sig_type=std_logic lab=REPZ1}
C {lab_pin.sym} 240 880 0 0 {name=l128 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 280 850 0 0 {name=l129 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 280 880 0 0 {name=l130 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 880 0 0 {name=MPREPZ16 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 910 0 0 {name=l131 sig_type=std_logic lab=REPZ1}
C {lab_pin.sym} 500 880 0 0 {name=l132 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 850 0 0 {name=l133 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 540 880 0 0 {name=l134 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 880 0 0 {name=MPREPZ17 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 910 0 0 {name=l135 sig_type=std_logic lab=REPZ1}
C {lab_pin.sym} 760 880 0 0 {name=l136 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 800 850 0 0 {name=l137 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 800 880 0 0 {name=l138 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 880 0 0 {name=MPREPZ1SW W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 910 0 0 {name=l139 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1020 880 0 0 {name=l140 sig_type=std_logic lab=Z1N}
C {lab_pin.sym} 1060 850 0 0 {name=l141 sig_type=std_logic lab=REPZ1}
C {lab_pin.sym} 1060 880 0 0 {name=l142 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 880 0 0 {name=MPLOADB0 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 910 0 0 {name=l143 sig_type=std_logic lab=LOADB}
C {lab_pin.sym} 1280 880 0 0 {name=l144 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1320 850 0 0 {name=l145 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1320 880 0 0 {name=l146 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 880 0 0 {name=MPLOADB1 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 910 0 0 {name=l147 sig_type=std_logic lab=LOADB}
C {lab_pin.sym} 1540 880 0 0 {name=l148 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1580 850 0 0 {name=l149 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1580 880 0 0 {name=l150 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 880 0 0 {name=MPLOADB2 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 910 0 0 {name=l151 sig_type=std_logic lab=LOADB}
C {lab_pin.sym} 1800 880 0 0 {name=l152 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1840 850 0 0 {name=l153 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1840 880 0 0 {name=l154 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=MPLOADB3 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l155 sig_type=std_logic lab=LOADB}
C {lab_pin.sym} -20 1100 0 0 {name=l156 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 1070 0 0 {name=l157 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 20 1100 0 0 {name=l158 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1100 0 0 {name=MPLOADBSW W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1130 0 0 {name=l159 sig_type=std_logic lab=D}
C {lab_pin.sym} 240 1100 0 0 {name=l160 sig_type=std_logic lab=BOOSTN}
C {lab_pin.sym} 280 1070 0 0 {name=l161 sig_type=std_logic lab=LOADB}
C {lab_pin.sym} 280 1100 0 0 {name=l162 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1100 0 0 {name=MPLOADZ00 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1130 0 0 {name=l163 sig_type=std_logic lab=LOADZ0}
C {lab_pin.sym} 500 1100 0 0 {name=l164 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 1070 0 0 {name=l165 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 540 1100 0 0 {name=l166 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1100 0 0 {name=MPLOADZ01 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 1130 0 0 {name=l167 sig_type=std_logic lab=LOADZ0}
C {lab_pin.sym} 760 1100 0 0 {name=l168 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 800 1070 0 0 {name=l169 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 800 1100 0 0 {name=l170 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1100 0 0 {name=MPLOADZ02 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 0 {name=l171 sig_type=std_logic lab=LOADZ0}
C {lab_pin.sym} 1020 1100 0 0 {name=l172 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 1070 0 0 {name=l173 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1060 1100 0 0 {name=l174 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1100 0 0 {name=MPLOADZ03 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 1130 0 0 {name=l175 sig_type=std_logic lab=LOADZ0}
C {lab_pin.sym} 1280 1100 0 0 {name=l176 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1320 1070 0 0 {name=l177 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1320 1100 0 0 {name=l178 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 1100 0 0 {name=MPLOADZ0SW W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 1130 0 0 {name=l179 sig_type=std_logic lab=D}
C {lab_pin.sym} 1540 1100 0 0 {name=l180 sig_type=std_logic lab=Z0N}
C {lab_pin.sym} 1580 1070 0 0 {name=l181 sig_type=std_logic lab=LOADZ0}
C {lab_pin.sym} 1580 1100 0 0 {name=l182 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 1100 0 0 {name=MPLOADZ10 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 1130 0 0 {name=l183 sig_type=std_logic lab=LOADZ1}
C {lab_pin.sym} 1800 1100 0 0 {name=l184 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1840 1070 0 0 {name=l185 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1840 1100 0 0 {name=l186 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1320 0 0 {name=MPLOADZ11 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l187 sig_type=std_logic lab=LOADZ1}
C {lab_pin.sym} -20 1320 0 0 {name=l188 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 1290 0 0 {name=l189 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 20 1320 0 0 {name=l190 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1320 0 0 {name=MPLOADZ12 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1350 0 0 {name=l191 sig_type=std_logic lab=LOADZ1}
C {lab_pin.sym} 240 1320 0 0 {name=l192 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 280 1290 0 0 {name=l193 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 280 1320 0 0 {name=l194 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1320 0 0 {name=MPLOADZ13 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1350 0 0 {name=l195 sig_type=std_logic lab=LOADZ1}
C {lab_pin.sym} 500 1320 0 0 {name=l196 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 1290 0 0 {name=l197 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 540 1320 0 0 {name=l198 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1320 0 0 {name=MPLOADZ14 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 1350 0 0 {name=l199 sig_type=std_logic lab=LOADZ1}
C {lab_pin.sym} 760 1320 0 0 {name=l200 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 800 1290 0 0 {name=l201 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 800 1320 0 0 {name=l202 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1320 0 0 {name=MPLOADZ15 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 1350 0 0 {name=l203 sig_type=std_logic lab=LOADZ1}
C {lab_pin.sym} 1020 1320 0 0 {name=l204 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 1290 0 0 {name=l205 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1060 1320 0 0 {name=l206 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1320 0 0 {name=MPLOADZ16 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 1350 0 0 {name=l207 sig_type=std_logic lab=LOADZ1}
C {lab_pin.sym} 1280 1320 0 0 {name=l208 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1320 1290 0 0 {name=l209 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1320 1320 0 0 {name=l210 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 1320 0 0 {name=MPLOADZ17 W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 1350 0 0 {name=l211 sig_type=std_logic lab=LOADZ1}
C {lab_pin.sym} 1540 1320 0 0 {name=l212 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1580 1290 0 0 {name=l213 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1580 1320 0 0 {name=l214 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 1320 0 0 {name=MPLOADZ1SW W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 1350 0 0 {name=l215 sig_type=std_logic lab=D}
C {lab_pin.sym} 1800 1320 0 0 {name=l216 sig_type=std_logic lab=Z1N}
C {lab_pin.sym} 1840 1290 0 0 {name=l217 sig_type=std_logic lab=LOADZ1}
C {lab_pin.sym} 1840 1320 0 0 {name=l218 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1540 0 0 {name=MPBI W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l219 sig_type=std_logic lab=BOOSTN}
C {lab_pin.sym} -20 1540 0 0 {name=l220 sig_type=std_logic lab=BOOST_BAT}
C {lab_pin.sym} 20 1510 0 0 {name=l221 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 20 1540 0 0 {name=l222 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1540 0 0 {name=MNBI W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1510 0 0 {name=l223 sig_type=std_logic lab=BOOSTN}
C {lab_pin.sym} 240 1540 0 0 {name=l224 sig_type=std_logic lab=BOOST_BAT}
C {lab_pin.sym} 280 1570 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1540 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1540 0 0 {name=MPZ0A W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l227 sig_type=std_logic lab=Z0N}
C {lab_pin.sym} 500 1540 0 0 {name=l228 sig_type=std_logic lab=BOOST_BAT}
C {lab_pin.sym} 540 1510 0 0 {name=l229 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 540 1540 0 0 {name=l230 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1540 0 0 {name=MPZ0B W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l231 sig_type=std_logic lab=Z0N}
C {lab_pin.sym} 760 1540 0 0 {name=l232 sig_type=std_logic lab=ZB0_BAT}
C {lab_pin.sym} 800 1510 0 0 {name=l233 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 800 1540 0 0 {name=l234 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1540 0 0 {name=MNZ0A W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 0 {name=l235 sig_type=std_logic lab=Z0N}
C {lab_pin.sym} 1020 1540 0 0 {name=l236 sig_type=std_logic lab=BOOST_BAT}
C {lab_pin.sym} 1060 1570 0 0 {name=l237 sig_type=std_logic lab=Z0S}
C {lab_pin.sym} 1060 1540 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1540 0 0 {name=MNZ0B W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 1510 0 0 {name=l239 sig_type=std_logic lab=Z0S}
C {lab_pin.sym} 1280 1540 0 0 {name=l240 sig_type=std_logic lab=ZB0_BAT}
C {lab_pin.sym} 1320 1570 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1540 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 1540 0 0 {name=MPZ1A W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 0 {name=l243 sig_type=std_logic lab=Z1N}
C {lab_pin.sym} 1540 1540 0 0 {name=l244 sig_type=std_logic lab=BOOST_BAT}
C {lab_pin.sym} 1580 1510 0 0 {name=l245 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1580 1540 0 0 {name=l246 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 1540 0 0 {name=MPZ1B W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 0 {name=l247 sig_type=std_logic lab=Z1N}
C {lab_pin.sym} 1800 1540 0 0 {name=l248 sig_type=std_logic lab=ZB1_BAT}
C {lab_pin.sym} 1840 1510 0 0 {name=l249 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1840 1540 0 0 {name=l250 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1760 0 0 {name=MNZ1A W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l251 sig_type=std_logic lab=Z1N}
C {lab_pin.sym} -20 1760 0 0 {name=l252 sig_type=std_logic lab=BOOST_BAT}
C {lab_pin.sym} 20 1790 0 0 {name=l253 sig_type=std_logic lab=Z1S}
C {lab_pin.sym} 20 1760 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1760 0 0 {name=MNZ1B W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1730 0 0 {name=l255 sig_type=std_logic lab=Z1S}
C {lab_pin.sym} 240 1760 0 0 {name=l256 sig_type=std_logic lab=ZB1_BAT}
C {lab_pin.sym} 280 1790 0 0 {name=l257 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1760 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1760 0 0 {name=MNGAIN W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1730 0 0 {name=l259 sig_type=std_logic lab=E}
C {lab_pin.sym} 500 1760 0 0 {name=l260 sig_type=std_logic lab=D}
C {lab_pin.sym} 540 1790 0 0 {name=l261 sig_type=std_logic lab=GS}
C {lab_pin.sym} 540 1760 0 0 {name=l262 sig_type=std_logic lab=VSS}
T {gate only on D} 560 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1760 0 0 {name=MNGAINEN W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 1730 0 0 {name=l263 sig_type=std_logic lab=GS}
C {lab_pin.sym} 760 1760 0 0 {name=l264 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 800 1790 0 0 {name=l265 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1760 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1760 0 0 {name=MPGAIN W=2 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 0 {name=l267 sig_type=std_logic lab=E}
C {lab_pin.sym} 1020 1760 0 0 {name=l268 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 1730 0 0 {name=l269 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1060 1760 0 0 {name=l270 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1760 0 0 {name=MPA W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 1790 0 0 {name=l271 sig_type=std_logic lab=F}
C {lab_pin.sym} 1280 1760 0 0 {name=l272 sig_type=std_logic lab=E}
C {lab_pin.sym} 1320 1730 0 0 {name=l273 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1320 1760 0 0 {name=l274 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1760 0 0 {name=MNA W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 1730 0 0 {name=l275 sig_type=std_logic lab=F}
C {lab_pin.sym} 1540 1760 0 0 {name=l276 sig_type=std_logic lab=E}
C {lab_pin.sym} 1580 1790 0 0 {name=l277 sig_type=std_logic lab=AS}
C {lab_pin.sym} 1580 1760 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 1760 0 0 {name=MNAL W=12.0 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 1730 0 0 {name=l279 sig_type=std_logic lab=AS}
C {lab_pin.sym} 1800 1760 0 0 {name=l280 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1840 1790 0 0 {name=l281 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1760 0 0 {name=l282 sig_type=std_logic lab=VSS}
T {starve limit, scales with boost} 1860 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1980 0 0 {name=MNB W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l283 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 1980 0 0 {name=l284 sig_type=std_logic lab=F}
C {lab_pin.sym} 20 2010 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1980 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1980 0 0 {name=MPB W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 2010 0 0 {name=l287 sig_type=std_logic lab=G}
C {lab_pin.sym} 240 1980 0 0 {name=l288 sig_type=std_logic lab=F}
C {lab_pin.sym} 280 1950 0 0 {name=l289 sig_type=std_logic lab=BS}
C {lab_pin.sym} 280 1980 0 0 {name=l290 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1980 0 0 {name=MPBL W=2 L=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 2010 0 0 {name=l291 sig_type=std_logic lab=BS}
C {lab_pin.sym} 500 1980 0 0 {name=l292 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 1950 0 0 {name=l293 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 540 1980 0 0 {name=l294 sig_type=std_logic lab=VBAT}
T {starve limit} 560 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1980 0 0 {name=MPC W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 2010 0 0 {name=l295 sig_type=std_logic lab=ZC_BAT}
C {lab_pin.sym} 760 1980 0 0 {name=l296 sig_type=std_logic lab=G}
C {lab_pin.sym} 800 1950 0 0 {name=l297 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 800 1980 0 0 {name=l298 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1980 0 0 {name=MNC W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 1950 0 0 {name=l299 sig_type=std_logic lab=ZC_BAT}
C {lab_pin.sym} 1020 1980 0 0 {name=l300 sig_type=std_logic lab=G}
C {lab_pin.sym} 1060 2010 0 0 {name=l301 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1060 1980 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1980 0 0 {name=MNCL W=12.0 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 1950 0 0 {name=l303 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1280 1980 0 0 {name=l304 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1320 2010 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1980 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 1980 0 0 {name=MPPDI W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 2010 0 0 {name=l307 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1540 1980 0 0 {name=l308 sig_type=std_logic lab=PD_BAT}
C {lab_pin.sym} 1580 1950 0 0 {name=l309 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1580 1980 0 0 {name=l310 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 1980 0 0 {name=MNPDI W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 1950 0 0 {name=l311 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1800 1980 0 0 {name=l312 sig_type=std_logic lab=PD_BAT}
C {lab_pin.sym} 1840 2010 0 0 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1980 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2200 0 0 {name=MPPDREF W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l315 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 2200 0 0 {name=l316 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 2170 0 0 {name=l317 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 20 2200 0 0 {name=l318 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 2200 0 0 {name=MNPDVG W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 2170 0 0 {name=l319 sig_type=std_logic lab=VG}
C {lab_pin.sym} 240 2200 0 0 {name=l320 sig_type=std_logic lab=PD_BAT}
C {lab_pin.sym} 280 2230 0 0 {name=l321 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2200 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2200 0 0 {name=MPPDE W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 2230 0 0 {name=l323 sig_type=std_logic lab=E}
C {lab_pin.sym} 500 2200 0 0 {name=l324 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 540 2170 0 0 {name=l325 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 540 2200 0 0 {name=l326 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 2200 0 0 {name=MNPDF W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 2170 0 0 {name=l327 sig_type=std_logic lab=F}
C {lab_pin.sym} 760 2200 0 0 {name=l328 sig_type=std_logic lab=PD_BAT}
C {lab_pin.sym} 800 2230 0 0 {name=l329 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2200 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 2200 0 0 {name=MPPDG W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 2230 0 0 {name=l331 sig_type=std_logic lab=G}
C {lab_pin.sym} 1020 2200 0 0 {name=l332 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1060 2170 0 0 {name=l333 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1060 2200 0 0 {name=l334 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 2200 0 0 {name=MNPDZC W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 0 {name=l335 sig_type=std_logic lab=ZC_BAT}
C {lab_pin.sym} 1280 2200 0 0 {name=l336 sig_type=std_logic lab=PD_BAT}
C {lab_pin.sym} 1320 2230 0 0 {name=l337 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2200 0 0 {name=l338 sig_type=std_logic lab=VSS}
