v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cliresa_lift.sch: lift detector, time-outs and switch commands} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -620 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -200 -620 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -620 0 0 {name=p3 lab=VSW}
C {iopin.sym} 200 -620 0 0 {name=p4 lab=IREF}
C {ipin.sym} 400 -620 0 0 {name=p5 lab=PD_BAT}
C {ipin.sym} 600 -620 0 0 {name=p6 lab=OPEN_BAT}
C {ipin.sym} -400 -580 0 0 {name=p7 lab=STOP_BAT}
C {opin.sym} -200 -580 0 0 {name=p8 lab=SW1_OFF_BAT}
C {opin.sym} 0 -580 0 0 {name=p9 lab=SW2_ON_BAT}
C {opin.sym} 200 -580 0 0 {name=p10 lab=LIFTED_BAT}
C {opin.sym} 400 -580 0 0 {name=p11 lab=DONE_BAT}
T {reference} -400 -500 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -390 0 0 {name=MREF1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -360 0 0 {name=l1 lab=REF1}
C {lab_pin.sym} -380 -420 0 0 {name=l2 lab=VBAT}
C {lab_pin.sym} -420 -390 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} -380 -390 0 0 {name=l4 lab=VBAT}
T {ten in series make 0.42/200, so 2 nA drops 1.2 V} -360 -370 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -390 0 0 {name=MREF2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 -360 0 0 {name=l5 lab=REF2}
C {lab_pin.sym} 140 -420 0 0 {name=l6 lab=REF1}
C {lab_pin.sym} 100 -390 0 0 {name=l7 lab=IREF}
C {lab_pin.sym} 140 -390 0 0 {name=l8 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -390 0 0 {name=MREF3 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -360 0 0 {name=l9 lab=REF3}
C {lab_pin.sym} 660 -420 0 0 {name=l10 lab=REF2}
C {lab_pin.sym} 620 -390 0 0 {name=l11 lab=IREF}
C {lab_pin.sym} 660 -390 0 0 {name=l12 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -230 0 0 {name=MREF4 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -200 0 0 {name=l13 lab=REF4}
C {lab_pin.sym} -380 -260 0 0 {name=l14 lab=REF3}
C {lab_pin.sym} -420 -230 0 0 {name=l15 lab=IREF}
C {lab_pin.sym} -380 -230 0 0 {name=l16 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -230 0 0 {name=MREF5 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 -200 0 0 {name=l17 lab=REF5}
C {lab_pin.sym} 140 -260 0 0 {name=l18 lab=REF4}
C {lab_pin.sym} 100 -230 0 0 {name=l19 lab=IREF}
C {lab_pin.sym} 140 -230 0 0 {name=l20 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -230 0 0 {name=MREF6 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -200 0 0 {name=l21 lab=REF6}
C {lab_pin.sym} 660 -260 0 0 {name=l22 lab=REF5}
C {lab_pin.sym} 620 -230 0 0 {name=l23 lab=IREF}
C {lab_pin.sym} 660 -230 0 0 {name=l24 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -70 0 0 {name=MREF7 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -40 0 0 {name=l25 lab=REF7}
C {lab_pin.sym} -380 -100 0 0 {name=l26 lab=REF6}
C {lab_pin.sym} -420 -70 0 0 {name=l27 lab=IREF}
C {lab_pin.sym} -380 -70 0 0 {name=l28 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -70 0 0 {name=MREF8 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 -40 0 0 {name=l29 lab=REF8}
C {lab_pin.sym} 140 -100 0 0 {name=l30 lab=REF7}
C {lab_pin.sym} 100 -70 0 0 {name=l31 lab=IREF}
C {lab_pin.sym} 140 -70 0 0 {name=l32 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -70 0 0 {name=MREF9 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -40 0 0 {name=l33 lab=REF9}
C {lab_pin.sym} 660 -100 0 0 {name=l34 lab=REF8}
C {lab_pin.sym} 620 -70 0 0 {name=l35 lab=IREF}
C {lab_pin.sym} 660 -70 0 0 {name=l36 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 90 0 0 {name=MREF10 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 120 0 0 {name=l37 lab=IREF}
C {lab_pin.sym} -380 60 0 0 {name=l38 lab=REF9}
C {lab_pin.sym} -420 90 0 0 {name=l39 lab=IREF}
C {lab_pin.sym} -380 90 0 0 {name=l40 lab=VBAT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 90 0 0 {name=CREF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 60 0 0 {name=l41 lab=VBAT}
C {lab_pin.sym} 120 120 0 0 {name=l42 lab=IREF}
T {holds IREF against the kick from VSW} 160 110 0 0 0 0.2 0.2 {}
T {detector} -400 310 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 420 0 0 {name=MDET W=40 L=0.5 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 450 0 0 {name=l43 lab=SENSE}
C {lab_pin.sym} -380 390 0 0 {name=l44 lab=VSW}
C {lab_pin.sym} -420 420 0 0 {name=l45 lab=IREF}
C {lab_pin.sym} -380 420 0 0 {name=l46 lab=VBAT}
T {38000 times the reference, tens of uA to SENSE near VBAT} -360 440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 420 0 0 {name=MSENSER W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 390 0 0 {name=l47 lab=SENSE}
C {lab_pin.sym} 140 450 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 100 420 0 0 {name=l49 lab=RESET}
C {lab_pin.sym} 140 420 0 0 {name=l50 lab=VSS}
T {clears SENSE only after SW1 has closed} 160 440 0 0 0 0.2 0.2 {}
C {capa.sym} -400 580 0 0 {name=CWSENSE m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 550 0 0 {name=l51 lab=SENSE}
C {lab_pin.sym} -400 610 0 0 {name=l52 lab=VSS}
T {estimated wire load} -360 600 0 0 0 0.2 0.2 {}
T {control inputs} -400 800 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 910 0 0 {name=MPDBP W=1.26 L=0.5 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.230159 nrs=0.230159 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 940 0 0 {name=l53 lab=PDB}
C {lab_pin.sym} -380 880 0 0 {name=l54 lab=VBAT}
C {lab_pin.sym} -420 910 0 0 {name=l55 lab=PD_BAT}
C {lab_pin.sym} -380 910 0 0 {name=l56 lab=VBAT}
T {holds PDB against the RESET edge} -360 930 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 910 0 0 {name=MPDBN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 880 0 0 {name=l57 lab=PDB}
C {lab_pin.sym} 140 940 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 100 910 0 0 {name=l59 lab=PD_BAT}
C {lab_pin.sym} 140 910 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 910 0 0 {name=MRSTPO W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 940 0 0 {name=l61 lab=RESET}
C {lab_pin.sym} 660 880 0 0 {name=l62 lab=VBAT}
C {lab_pin.sym} 620 910 0 0 {name=l63 lab=OPEN_BAT}
C {lab_pin.sym} 660 910 0 0 {name=l64 lab=VBAT}
T {minimum} 680 930 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 1070 0 0 {name=MRSTPP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1100 0 0 {name=l65 lab=RESET}
C {lab_pin.sym} -380 1040 0 0 {name=l66 lab=VBAT}
C {lab_pin.sym} -420 1070 0 0 {name=l67 lab=PDB}
C {lab_pin.sym} -380 1070 0 0 {name=l68 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 1070 0 0 {name=MRSTNP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1040 0 0 {name=l69 lab=RESET}
C {lab_pin.sym} 140 1100 0 0 {name=l70 lab=rst_stack}
C {lab_pin.sym} 100 1070 0 0 {name=l71 lab=PDB}
C {lab_pin.sym} 140 1070 0 0 {name=l72 lab=VSS}
T {OPEN_BAT at the rail, so OPEN falling finds rst_stack tied to RESET} 160 1090 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1070 0 0 {name=MRSTNO W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1040 0 0 {name=l73 lab=rst_stack}
C {lab_pin.sym} 660 1100 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 620 1070 0 0 {name=l75 lab=OPEN_BAT}
C {lab_pin.sym} 660 1070 0 0 {name=l76 lab=VSS}
T {event enable} -400 1290 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 1400 0 0 {name=MENPD W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1430 0 0 {name=l77 lab=en_stack}
C {lab_pin.sym} -380 1370 0 0 {name=l78 lab=VBAT}
C {lab_pin.sym} -420 1400 0 0 {name=l79 lab=DONE_BAT}
C {lab_pin.sym} -380 1400 0 0 {name=l80 lab=VBAT}
T {feeds the SW2 command on the trip, DONE_BAT at the rail} -360 1420 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 1400 0 0 {name=MENPR W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1430 0 0 {name=l81 lab=EN}
C {lab_pin.sym} 140 1370 0 0 {name=l82 lab=en_stack}
C {lab_pin.sym} 100 1400 0 0 {name=l83 lab=RESET}
C {lab_pin.sym} 140 1400 0 0 {name=l84 lab=VBAT}
T {RESET next to EN, so no edge finds en_stack floating at VBAT} 160 1420 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1400 0 0 {name=MENND W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1370 0 0 {name=l85 lab=EN}
C {lab_pin.sym} 660 1430 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 620 1400 0 0 {name=l87 lab=DONE_BAT}
C {lab_pin.sym} 660 1400 0 0 {name=l88 lab=VSS}
T {pulls the SW2 command rail down at the end} 680 1420 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 1560 0 0 {name=MENNR W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1530 0 0 {name=l89 lab=EN}
C {lab_pin.sym} -380 1590 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} -420 1560 0 0 {name=l91 lab=RESET}
C {lab_pin.sym} -380 1560 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 1560 0 0 {name=MCLRP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1590 0 0 {name=l93 lab=CLR}
C {lab_pin.sym} 140 1530 0 0 {name=l94 lab=VBAT}
C {lab_pin.sym} 100 1560 0 0 {name=l95 lab=EN}
C {lab_pin.sym} 140 1560 0 0 {name=l96 lab=VBAT}
T {minimum} 160 1580 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1560 0 0 {name=MCLRN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1530 0 0 {name=l97 lab=CLR}
C {lab_pin.sym} 660 1590 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 620 1560 0 0 {name=l99 lab=EN}
C {lab_pin.sym} 660 1560 0 0 {name=l100 lab=VSS}
T {trip to SW2} -400 1780 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 1890 0 0 {name=MLBP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1920 0 0 {name=l101 lab=LIFTB}
C {lab_pin.sym} -380 1860 0 0 {name=l102 lab=VBAT}
C {lab_pin.sym} -420 1890 0 0 {name=l103 lab=SENSE}
C {lab_pin.sym} -380 1890 0 0 {name=l104 lab=VBAT}
T {skewed low, SENSE itself holds the trip until RESET} -360 1910 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 1890 0 0 {name=MLBN W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1860 0 0 {name=l105 lab=LIFTB}
C {lab_pin.sym} 140 1920 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 100 1890 0 0 {name=l107 lab=SENSE}
C {lab_pin.sym} 140 1890 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1890 0 0 {name=MSW2P W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1920 0 0 {name=l109 lab=SW2_ON_BAT}
C {lab_pin.sym} 660 1860 0 0 {name=l110 lab=EN}
C {lab_pin.sym} 620 1890 0 0 {name=l111 lab=LIFTB}
C {lab_pin.sym} 660 1890 0 0 {name=l112 lab=VBAT}
T {source on EN, so the end of the event needs no stacked device} 680 1910 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 2050 0 0 {name=MSW2NB W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 2020 0 0 {name=l113 lab=SW2_ON_BAT}
C {lab_pin.sym} -380 2080 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} -420 2050 0 0 {name=l115 lab=LIFTB}
C {lab_pin.sym} -380 2050 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 2050 0 0 {name=MSW2NC W=1.26 L=0.5 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.230159 nrs=0.230159 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 2020 0 0 {name=l117 lab=SW2_ON_BAT}
C {lab_pin.sym} 140 2080 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 100 2050 0 0 {name=l119 lab=CLR}
C {lab_pin.sym} 140 2050 0 0 {name=l120 lab=VSS}
T {opens SW2 on CLR} 160 2070 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 2050 0 0 {name=MSW2BP W=1.26 L=0.5 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.230159 nrs=0.230159 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 2080 0 0 {name=l121 lab=SW2B}
C {lab_pin.sym} 660 2020 0 0 {name=l122 lab=VBAT}
C {lab_pin.sym} 620 2050 0 0 {name=l123 lab=SW2_ON_BAT}
C {lab_pin.sym} 660 2050 0 0 {name=l124 lab=VBAT}
T {holds SW2B against the SW1_OFF_BAT edge} 680 2070 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 2210 0 0 {name=MSW2BN W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 2180 0 0 {name=l125 lab=SW2B}
C {lab_pin.sym} -380 2240 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} -420 2210 0 0 {name=l127 lab=SW2_ON_BAT}
C {lab_pin.sym} -380 2210 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 2210 0 0 {name=MLIFTP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 2240 0 0 {name=l129 lab=LIFTED_BAT}
C {lab_pin.sym} 140 2180 0 0 {name=l130 lab=VBAT}
C {lab_pin.sym} 100 2210 0 0 {name=l131 lab=SW2B}
C {lab_pin.sym} 140 2210 0 0 {name=l132 lab=VBAT}
T {minimum, keeps the shifter off SW2_ON_BAT} 160 2230 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 2210 0 0 {name=MLIFTN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 2180 0 0 {name=l133 lab=LIFTED_BAT}
C {lab_pin.sym} 660 2240 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 620 2210 0 0 {name=l135 lab=SW2B}
C {lab_pin.sym} 660 2210 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 2370 0 0 {name=MSW1PC W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 2400 0 0 {name=l137 lab=SW1_OFF_BAT}
C {lab_pin.sym} -380 2340 0 0 {name=l138 lab=VBAT}
C {lab_pin.sym} -420 2370 0 0 {name=l139 lab=CLR}
C {lab_pin.sym} -380 2370 0 0 {name=l140 lab=VBAT}
T {minimum} -360 2390 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 2370 0 0 {name=MSW1PS W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 2400 0 0 {name=l141 lab=SW1_OFF_BAT}
C {lab_pin.sym} 140 2340 0 0 {name=l142 lab=VBAT}
C {lab_pin.sym} 100 2370 0 0 {name=l143 lab=SW2B}
C {lab_pin.sym} 140 2370 0 0 {name=l144 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 2370 0 0 {name=MSW1NS W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 2340 0 0 {name=l145 lab=SW1_OFF_BAT}
C {lab_pin.sym} 660 2400 0 0 {name=l146 lab=sw1_stack}
C {lab_pin.sym} 620 2370 0 0 {name=l147 lab=SW2B}
C {lab_pin.sym} 660 2370 0 0 {name=l148 lab=VSS}
T {CLR at the rail, so SW2B falling finds sw1_stack tied to SW1_OFF_BAT} 680 2390 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 2530 0 0 {name=MSW1NC W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 2500 0 0 {name=l149 lab=sw1_stack}
C {lab_pin.sym} -380 2560 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} -420 2530 0 0 {name=l151 lab=CLR}
C {lab_pin.sym} -380 2530 0 0 {name=l152 lab=VSS}
T {done latch} -400 2750 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 2860 0 0 {name=MDBPS W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 2890 0 0 {name=l153 lab=db_stack1}
C {lab_pin.sym} -380 2830 0 0 {name=l154 lab=VBAT}
C {lab_pin.sym} -420 2860 0 0 {name=l155 lab=STOP_BAT}
C {lab_pin.sym} -380 2860 0 0 {name=l156 lab=VBAT}
T {STOP_BAT at the rail, ramps in the middle, DONE next to DONEB} -360 2880 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 2860 0 0 {name=MDBPT W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 2890 0 0 {name=l157 lab=db_stack2}
C {lab_pin.sym} 140 2830 0 0 {name=l158 lab=db_stack1}
C {lab_pin.sym} 100 2860 0 0 {name=l159 lab=TIMEOUT}
C {lab_pin.sym} 140 2860 0 0 {name=l160 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 2860 0 0 {name=MDBPW W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 2890 0 0 {name=l161 lab=db_stack3}
C {lab_pin.sym} 660 2830 0 0 {name=l162 lab=db_stack2}
C {lab_pin.sym} 620 2860 0 0 {name=l163 lab=WATCHDOG}
C {lab_pin.sym} 660 2860 0 0 {name=l164 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 3020 0 0 {name=MDBPD W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 3050 0 0 {name=l165 lab=DONEB}
C {lab_pin.sym} -380 2990 0 0 {name=l166 lab=db_stack3}
C {lab_pin.sym} -420 3020 0 0 {name=l167 lab=DONE_BAT}
C {lab_pin.sym} -380 3020 0 0 {name=l168 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 3020 0 0 {name=MDBNS W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 2990 0 0 {name=l169 lab=DONEB}
C {lab_pin.sym} 140 3050 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 100 3020 0 0 {name=l171 lab=STOP_BAT}
C {lab_pin.sym} 140 3020 0 0 {name=l172 lab=VSS}
T {minimum} 160 3040 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 3020 0 0 {name=MDBNT W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 2990 0 0 {name=l173 lab=DONEB}
C {lab_pin.sym} 660 3050 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 620 3020 0 0 {name=l175 lab=TIMEOUT}
C {lab_pin.sym} 660 3020 0 0 {name=l176 lab=VSS}
T {ramp threshold against the stack, long to limit crowbar} 680 3040 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 3180 0 0 {name=MDBNW W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 3150 0 0 {name=l177 lab=DONEB}
C {lab_pin.sym} -380 3210 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} -420 3180 0 0 {name=l179 lab=WATCHDOG}
C {lab_pin.sym} -380 3180 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 3180 0 0 {name=MDBND W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 3150 0 0 {name=l181 lab=DONEB}
C {lab_pin.sym} 140 3210 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 100 3180 0 0 {name=l183 lab=DONE_BAT}
C {lab_pin.sym} 140 3180 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 3180 0 0 {name=MDNPR W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 3210 0 0 {name=l185 lab=dn_stack}
C {lab_pin.sym} 660 3150 0 0 {name=l186 lab=VBAT}
C {lab_pin.sym} 620 3180 0 0 {name=l187 lab=RESET}
C {lab_pin.sym} 660 3180 0 0 {name=l188 lab=VBAT}
T {RESET at the rail, DONEB next to DONE_BAT} 680 3200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 3340 0 0 {name=MDNPD W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 3370 0 0 {name=l189 lab=DONE_BAT}
C {lab_pin.sym} -380 3310 0 0 {name=l190 lab=dn_stack}
C {lab_pin.sym} -420 3340 0 0 {name=l191 lab=DONEB}
C {lab_pin.sym} -380 3340 0 0 {name=l192 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 3340 0 0 {name=MDNND W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 3310 0 0 {name=l193 lab=DONE_BAT}
C {lab_pin.sym} 140 3370 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 100 3340 0 0 {name=l195 lab=DONEB}
C {lab_pin.sym} 140 3340 0 0 {name=l196 lab=VSS}
T {minimum} 160 3360 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 3340 0 0 {name=MDNNR W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 3310 0 0 {name=l197 lab=DONE_BAT}
C {lab_pin.sym} 660 3370 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 620 3340 0 0 {name=l199 lab=RESET}
C {lab_pin.sym} 660 3340 0 0 {name=l200 lab=VSS}
T {lift time-out} -400 3560 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 3670 0 0 {name=MARMPE W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 3700 0 0 {name=l201 lab=ARMB}
C {lab_pin.sym} -380 3640 0 0 {name=l202 lab=VBAT}
C {lab_pin.sym} -420 3670 0 0 {name=l203 lab=EN}
C {lab_pin.sym} -380 3670 0 0 {name=l204 lab=VBAT}
T {holds ARMB against the ramp switch} -360 3690 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 3670 0 0 {name=MARMPL W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 3700 0 0 {name=l205 lab=ARMB}
C {lab_pin.sym} 140 3640 0 0 {name=l206 lab=VBAT}
C {lab_pin.sym} 100 3670 0 0 {name=l207 lab=LIFTB}
C {lab_pin.sym} 140 3670 0 0 {name=l208 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 3670 0 0 {name=MARMNE W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 3640 0 0 {name=l209 lab=ARMB}
C {lab_pin.sym} 660 3700 0 0 {name=l210 lab=arm_stack}
C {lab_pin.sym} 620 3670 0 0 {name=l211 lab=EN}
C {lab_pin.sym} 660 3670 0 0 {name=l212 lab=VSS}
T {LIFTB at the rail, so EN falling finds arm_stack tied to ARMB} 680 3690 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 3830 0 0 {name=MARMNL W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 3800 0 0 {name=l213 lab=arm_stack}
C {lab_pin.sym} -380 3860 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} -420 3830 0 0 {name=l215 lab=LIFTB}
C {lab_pin.sym} -380 3830 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 3830 0 0 {name=MTO W=0.42 L=1.9 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 3860 0 0 {name=l217 lab=to_source}
C {lab_pin.sym} 140 3800 0 0 {name=l218 lab=VBAT}
C {lab_pin.sym} 100 3830 0 0 {name=l219 lab=IREF}
C {lab_pin.sym} 140 3830 0 0 {name=l220 lab=VBAT}
T {short mirror of the reference sets the time-out slope} 160 3850 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 3830 0 0 {name=MTOS W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 3860 0 0 {name=l221 lab=TIMEOUT}
C {lab_pin.sym} 660 3800 0 0 {name=l222 lab=to_source}
C {lab_pin.sym} 620 3830 0 0 {name=l223 lab=ARMB}
C {lab_pin.sym} 660 3830 0 0 {name=l224 lab=VBAT}
T {minimum} 680 3850 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 3990 0 0 {name=MTOR W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 3960 0 0 {name=l225 lab=TIMEOUT}
C {lab_pin.sym} -380 4020 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} -420 3990 0 0 {name=l227 lab=ARMB}
C {lab_pin.sym} -380 3990 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 3990 0 0 {name=CTO model=cap_mim_m3_1 W=2.8 L=2.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 3960 0 0 {name=l229 lab=TIMEOUT}
C {lab_pin.sym} 120 4020 0 0 {name=l230 lab=VSS}
T {sets about 120 ns at tt} 160 4010 0 0 0 0.2 0.2 {}
T {delivery watchdog} -400 4210 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 4320 0 0 {name=MWD W=0.42 L=18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 4350 0 0 {name=l231 lab=wd_source}
C {lab_pin.sym} -380 4290 0 0 {name=l232 lab=VBAT}
C {lab_pin.sym} -420 4320 0 0 {name=l233 lab=IREF}
C {lab_pin.sym} -380 4320 0 0 {name=l234 lab=VBAT}
T {long mirror of the reference sets the watchdog slope} -360 4340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 4320 0 0 {name=MWDS W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 4350 0 0 {name=l235 lab=WATCHDOG}
C {lab_pin.sym} 140 4290 0 0 {name=l236 lab=wd_source}
C {lab_pin.sym} 100 4320 0 0 {name=l237 lab=SW2B}
C {lab_pin.sym} 140 4320 0 0 {name=l238 lab=VBAT}
T {minimum} 160 4340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 4320 0 0 {name=MWDR W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 4290 0 0 {name=l239 lab=WATCHDOG}
C {lab_pin.sym} 660 4350 0 0 {name=l240 lab=VSS}
C {lab_pin.sym} 620 4320 0 0 {name=l241 lab=SW2B}
C {lab_pin.sym} 660 4320 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 4480 0 0 {name=CWD model=cap_mim_m3_1 W=3.8 L=3.8 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 4450 0 0 {name=l243 lab=WATCHDOG}
C {lab_pin.sym} -400 4510 0 0 {name=l244 lab=VSS}
T {sets about 3 us} -360 4500 0 0 0 0.2 0.2 {}
