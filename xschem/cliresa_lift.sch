v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cliresa_lift.sch: lift detector, event latches and time-outs} -400 -700 0 0 0.4 0.4 {}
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
T {reference and detector gate} -400 -510 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -400 0 0 {name=MREF1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -370 0 0 {name=l1 lab=REF_STACK1}
C {lab_pin.sym} -420 -400 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} -380 -430 0 0 {name=l3 lab=VBAT}
C {lab_pin.sym} -380 -400 0 0 {name=l4 lab=VBAT}
T {2 nA through 100 um of channel sets the trip} -360 -380 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 -400 0 0 {name=MREF2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 -370 0 0 {name=l5 lab=REF_STACK2}
C {lab_pin.sym} -160 -400 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} -120 -430 0 0 {name=l7 lab=REF_STACK1}
C {lab_pin.sym} -120 -400 0 0 {name=l8 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -400 0 0 {name=MREF3 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 -370 0 0 {name=l9 lab=REF_STACK3}
C {lab_pin.sym} 100 -400 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 140 -430 0 0 {name=l11 lab=REF_STACK2}
C {lab_pin.sym} 140 -400 0 0 {name=l12 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -400 0 0 {name=MREF4 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 -370 0 0 {name=l13 lab=REF_STACK4}
C {lab_pin.sym} 360 -400 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 400 -430 0 0 {name=l15 lab=REF_STACK3}
C {lab_pin.sym} 400 -400 0 0 {name=l16 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -400 0 0 {name=MREF5 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -370 0 0 {name=l17 lab=REF_STACK5}
C {lab_pin.sym} 620 -400 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 660 -430 0 0 {name=l19 lab=REF_STACK4}
C {lab_pin.sym} 660 -400 0 0 {name=l20 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -240 0 0 {name=MREF6 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -210 0 0 {name=l21 lab=REF_STACK6}
C {lab_pin.sym} -420 -240 0 0 {name=l22 lab=IREF}
C {lab_pin.sym} -380 -270 0 0 {name=l23 lab=REF_STACK5}
C {lab_pin.sym} -380 -240 0 0 {name=l24 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 -240 0 0 {name=MREF7 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 -210 0 0 {name=l25 lab=REF_STACK7}
C {lab_pin.sym} -160 -240 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} -120 -270 0 0 {name=l27 lab=REF_STACK6}
C {lab_pin.sym} -120 -240 0 0 {name=l28 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -240 0 0 {name=MREF8 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 -210 0 0 {name=l29 lab=REF_STACK8}
C {lab_pin.sym} 100 -240 0 0 {name=l30 lab=IREF}
C {lab_pin.sym} 140 -270 0 0 {name=l31 lab=REF_STACK7}
C {lab_pin.sym} 140 -240 0 0 {name=l32 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -240 0 0 {name=MREF9 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 -210 0 0 {name=l33 lab=REF_STACK9}
C {lab_pin.sym} 360 -240 0 0 {name=l34 lab=IREF}
C {lab_pin.sym} 400 -270 0 0 {name=l35 lab=REF_STACK8}
C {lab_pin.sym} 400 -240 0 0 {name=l36 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -240 0 0 {name=MREF10 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -210 0 0 {name=l37 lab=IREF}
C {lab_pin.sym} 620 -240 0 0 {name=l38 lab=IREF}
C {lab_pin.sym} 660 -270 0 0 {name=l39 lab=REF_STACK9}
C {lab_pin.sym} 660 -240 0 0 {name=l40 lab=VBAT}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -80 0 0 {name=CREF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -110 0 0 {name=l41 lab=VBAT}
C {lab_pin.sym} -400 -50 0 0 {name=l42 lab=IREF}
T {holds IREF against the kick from VSW} -360 -60 0 0 0 0.2 0.2 {}
T {common-gate detector} -400 10 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 120 0 0 {name=MDET W=40 L=0.5 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 150 0 0 {name=l43 lab=SENSE}
C {lab_pin.sym} -420 120 0 0 {name=l44 lab=IREF}
C {lab_pin.sym} -380 90 0 0 {name=l45 lab=VSW}
C {lab_pin.sym} -380 120 0 0 {name=l46 lab=VBAT}
T {source strips on VSW, inner drains on SENSE} -360 140 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 120 0 0 {name=MSENSER W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 90 0 0 {name=l47 lab=SENSE}
C {lab_pin.sym} -160 120 0 0 {name=l48 lab=RESET}
C {lab_pin.sym} -120 150 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} -120 120 0 0 {name=l50 lab=VSS}
C {capa.sym} 120 120 0 0 {name=CWSENSE m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 90 0 0 {name=l51 lab=SENSE}
C {lab_pin.sym} 120 150 0 0 {name=l52 lab=VSS}
T {estimated wire load} 160 140 0 0 0 0.2 0.2 {}
T {control inputs} -400 210 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 320 0 0 {name=PDIP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 350 0 0 {name=l53 lab=PDB}
C {lab_pin.sym} -420 320 0 0 {name=l54 lab=PD_BAT}
C {lab_pin.sym} -380 290 0 0 {name=l55 lab=VBAT}
C {lab_pin.sym} -380 320 0 0 {name=l56 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 320 0 0 {name=PDIN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 290 0 0 {name=l57 lab=PDB}
C {lab_pin.sym} -160 320 0 0 {name=l58 lab=PD_BAT}
C {lab_pin.sym} -120 350 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} -120 320 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 320 0 0 {name=RSTP1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 350 0 0 {name=l61 lab=RESET}
C {lab_pin.sym} 100 320 0 0 {name=l62 lab=OPEN_BAT}
C {lab_pin.sym} 140 290 0 0 {name=l63 lab=VBAT}
C {lab_pin.sym} 140 320 0 0 {name=l64 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 320 0 0 {name=RSTP2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 350 0 0 {name=l65 lab=RESET}
C {lab_pin.sym} 360 320 0 0 {name=l66 lab=PDB}
C {lab_pin.sym} 400 290 0 0 {name=l67 lab=VBAT}
C {lab_pin.sym} 400 320 0 0 {name=l68 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 320 0 0 {name=RSTN1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l69 lab=RESET}
C {lab_pin.sym} 620 320 0 0 {name=l70 lab=OPEN_BAT}
C {lab_pin.sym} 660 350 0 0 {name=l71 lab=rst_stack1}
C {lab_pin.sym} 660 320 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 480 0 0 {name=RSTN2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 450 0 0 {name=l73 lab=rst_stack1}
C {lab_pin.sym} -420 480 0 0 {name=l74 lab=PDB}
C {lab_pin.sym} -380 510 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} -380 480 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 480 0 0 {name=RSTIP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 510 0 0 {name=l77 lab=RESETB}
C {lab_pin.sym} -160 480 0 0 {name=l78 lab=RESET}
C {lab_pin.sym} -120 450 0 0 {name=l79 lab=VBAT}
C {lab_pin.sym} -120 480 0 0 {name=l80 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 480 0 0 {name=RSTIN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 450 0 0 {name=l81 lab=RESETB}
C {lab_pin.sym} 100 480 0 0 {name=l82 lab=RESET}
C {lab_pin.sym} 140 510 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 140 480 0 0 {name=l84 lab=VSS}
T {lift latch} -400 570 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 680 0 0 {name=LATL1P1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 710 0 0 {name=l85 lab=LIFTB}
C {lab_pin.sym} -420 680 0 0 {name=l86 lab=SENSE}
C {lab_pin.sym} -380 650 0 0 {name=l87 lab=latl1_stack1}
C {lab_pin.sym} -380 680 0 0 {name=l88 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 680 0 0 {name=LATL1P2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 710 0 0 {name=l89 lab=latl1_stack1}
C {lab_pin.sym} -160 680 0 0 {name=l90 lab=LIFT}
C {lab_pin.sym} -120 650 0 0 {name=l91 lab=VBAT}
C {lab_pin.sym} -120 680 0 0 {name=l92 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 680 0 0 {name=LATL1N1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 650 0 0 {name=l93 lab=LIFTB}
C {lab_pin.sym} 100 680 0 0 {name=l94 lab=SENSE}
C {lab_pin.sym} 140 710 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 140 680 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 680 0 0 {name=LATL1N2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 650 0 0 {name=l97 lab=LIFTB}
C {lab_pin.sym} 360 680 0 0 {name=l98 lab=LIFT}
C {lab_pin.sym} 400 710 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 400 680 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 680 0 0 {name=LATL2P1 W=1.26 L=0.5 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 710 0 0 {name=l101 lab=LIFT}
C {lab_pin.sym} 620 680 0 0 {name=l102 lab=LIFTB}
C {lab_pin.sym} 660 650 0 0 {name=l103 lab=latl2_stack1}
C {lab_pin.sym} 660 680 0 0 {name=l104 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 840 0 0 {name=LATL2P2 W=1.26 L=0.5 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 870 0 0 {name=l105 lab=latl2_stack1}
C {lab_pin.sym} -420 840 0 0 {name=l106 lab=RESET}
C {lab_pin.sym} -380 810 0 0 {name=l107 lab=VBAT}
C {lab_pin.sym} -380 840 0 0 {name=l108 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 840 0 0 {name=LATL2N1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 810 0 0 {name=l109 lab=LIFT}
C {lab_pin.sym} -160 840 0 0 {name=l110 lab=LIFTB}
C {lab_pin.sym} -120 870 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} -120 840 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 840 0 0 {name=LATL2N2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 810 0 0 {name=l113 lab=LIFT}
C {lab_pin.sym} 100 840 0 0 {name=l114 lab=RESET}
C {lab_pin.sym} 140 870 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 140 840 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 840 0 0 {name=LIFTIP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l117 lab=LIFTED_BAT}
C {lab_pin.sym} 360 840 0 0 {name=l118 lab=LIFTB}
C {lab_pin.sym} 400 810 0 0 {name=l119 lab=VBAT}
C {lab_pin.sym} 400 840 0 0 {name=l120 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 840 0 0 {name=LIFTIN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l121 lab=LIFTED_BAT}
C {lab_pin.sym} 620 840 0 0 {name=l122 lab=LIFTB}
C {lab_pin.sym} 660 870 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 660 840 0 0 {name=l124 lab=VSS}
T {done latch} -400 930 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 1040 0 0 {name=LATD1P1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1070 0 0 {name=l125 lab=DONEB}
C {lab_pin.sym} -420 1040 0 0 {name=l126 lab=STOP_BAT}
C {lab_pin.sym} -380 1010 0 0 {name=l127 lab=latd1_stack1}
C {lab_pin.sym} -380 1040 0 0 {name=l128 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 1040 0 0 {name=LATD1P2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 1070 0 0 {name=l129 lab=latd1_stack1}
C {lab_pin.sym} -160 1040 0 0 {name=l130 lab=TIMEOUT}
C {lab_pin.sym} -120 1010 0 0 {name=l131 lab=latd1_stack2}
C {lab_pin.sym} -120 1040 0 0 {name=l132 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 1040 0 0 {name=LATD1P3 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1070 0 0 {name=l133 lab=latd1_stack2}
C {lab_pin.sym} 100 1040 0 0 {name=l134 lab=WATCHDOG}
C {lab_pin.sym} 140 1010 0 0 {name=l135 lab=latd1_stack3}
C {lab_pin.sym} 140 1040 0 0 {name=l136 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 1040 0 0 {name=LATD1P4 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l137 lab=latd1_stack3}
C {lab_pin.sym} 360 1040 0 0 {name=l138 lab=DONE}
C {lab_pin.sym} 400 1010 0 0 {name=l139 lab=VBAT}
C {lab_pin.sym} 400 1040 0 0 {name=l140 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1040 0 0 {name=LATD1N1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l141 lab=DONEB}
C {lab_pin.sym} 620 1040 0 0 {name=l142 lab=STOP_BAT}
C {lab_pin.sym} 660 1070 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 660 1040 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 1200 0 0 {name=LATD1N2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1170 0 0 {name=l145 lab=DONEB}
C {lab_pin.sym} -420 1200 0 0 {name=l146 lab=TIMEOUT}
C {lab_pin.sym} -380 1230 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} -380 1200 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 1200 0 0 {name=LATD1N3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 1170 0 0 {name=l149 lab=DONEB}
C {lab_pin.sym} -160 1200 0 0 {name=l150 lab=WATCHDOG}
C {lab_pin.sym} -120 1230 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} -120 1200 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 1200 0 0 {name=LATD1N4 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1170 0 0 {name=l153 lab=DONEB}
C {lab_pin.sym} 100 1200 0 0 {name=l154 lab=DONE}
C {lab_pin.sym} 140 1230 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 140 1200 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 1200 0 0 {name=LATD2P1 W=1.26 L=0.5 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 1230 0 0 {name=l157 lab=DONE}
C {lab_pin.sym} 360 1200 0 0 {name=l158 lab=DONEB}
C {lab_pin.sym} 400 1170 0 0 {name=l159 lab=latd2_stack1}
C {lab_pin.sym} 400 1200 0 0 {name=l160 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1200 0 0 {name=LATD2P2 W=1.26 L=0.5 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1230 0 0 {name=l161 lab=latd2_stack1}
C {lab_pin.sym} 620 1200 0 0 {name=l162 lab=RESET}
C {lab_pin.sym} 660 1170 0 0 {name=l163 lab=VBAT}
C {lab_pin.sym} 660 1200 0 0 {name=l164 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 1360 0 0 {name=LATD2N1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1330 0 0 {name=l165 lab=DONE}
C {lab_pin.sym} -420 1360 0 0 {name=l166 lab=DONEB}
C {lab_pin.sym} -380 1390 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} -380 1360 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 1360 0 0 {name=LATD2N2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 1330 0 0 {name=l169 lab=DONE}
C {lab_pin.sym} -160 1360 0 0 {name=l170 lab=RESET}
C {lab_pin.sym} -120 1390 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} -120 1360 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 1360 0 0 {name=DONEIP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1390 0 0 {name=l173 lab=DONE_BAT}
C {lab_pin.sym} 100 1360 0 0 {name=l174 lab=DONEB}
C {lab_pin.sym} 140 1330 0 0 {name=l175 lab=VBAT}
C {lab_pin.sym} 140 1360 0 0 {name=l176 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 1360 0 0 {name=DONEIN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 1330 0 0 {name=l177 lab=DONE_BAT}
C {lab_pin.sym} 360 1360 0 0 {name=l178 lab=DONEB}
C {lab_pin.sym} 400 1390 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 400 1360 0 0 {name=l180 lab=VSS}
T {switch commands} -400 1450 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 1560 0 0 {name=SW2GP1 W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1590 0 0 {name=l181 lab=SW2_ON_BAT}
C {lab_pin.sym} -420 1560 0 0 {name=l182 lab=LIFTB}
C {lab_pin.sym} -380 1530 0 0 {name=l183 lab=sw2g_stack1}
C {lab_pin.sym} -380 1560 0 0 {name=l184 lab=VBAT}
T {late input LIFTB next to the output} -360 1580 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 1560 0 0 {name=SW2GP2 W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 1590 0 0 {name=l185 lab=sw2g_stack1}
C {lab_pin.sym} -160 1560 0 0 {name=l186 lab=DONE}
C {lab_pin.sym} -120 1530 0 0 {name=l187 lab=sw2g_stack2}
C {lab_pin.sym} -120 1560 0 0 {name=l188 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 1560 0 0 {name=SW2GP3 W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1590 0 0 {name=l189 lab=sw2g_stack2}
C {lab_pin.sym} 100 1560 0 0 {name=l190 lab=PD_BAT}
C {lab_pin.sym} 140 1530 0 0 {name=l191 lab=VBAT}
C {lab_pin.sym} 140 1560 0 0 {name=l192 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 1560 0 0 {name=SW2GN1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 1530 0 0 {name=l193 lab=SW2_ON_BAT}
C {lab_pin.sym} 360 1560 0 0 {name=l194 lab=LIFTB}
C {lab_pin.sym} 400 1590 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 400 1560 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1560 0 0 {name=SW2GN2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1530 0 0 {name=l197 lab=SW2_ON_BAT}
C {lab_pin.sym} 620 1560 0 0 {name=l198 lab=DONE}
C {lab_pin.sym} 660 1590 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 660 1560 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 1720 0 0 {name=SW2GN3 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1690 0 0 {name=l201 lab=SW2_ON_BAT}
C {lab_pin.sym} -420 1720 0 0 {name=l202 lab=PD_BAT}
C {lab_pin.sym} -380 1750 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} -380 1720 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 1720 0 0 {name=SW2IP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 1750 0 0 {name=l205 lab=SW2B}
C {lab_pin.sym} -160 1720 0 0 {name=l206 lab=SW2_ON_BAT}
C {lab_pin.sym} -120 1690 0 0 {name=l207 lab=VBAT}
C {lab_pin.sym} -120 1720 0 0 {name=l208 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 1720 0 0 {name=SW2IN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1690 0 0 {name=l209 lab=SW2B}
C {lab_pin.sym} 100 1720 0 0 {name=l210 lab=SW2_ON_BAT}
C {lab_pin.sym} 140 1750 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 140 1720 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 1720 0 0 {name=OPNP1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 1750 0 0 {name=l213 lab=OPENOK}
C {lab_pin.sym} 360 1720 0 0 {name=l214 lab=OPEN_BAT}
C {lab_pin.sym} 400 1690 0 0 {name=l215 lab=VBAT}
C {lab_pin.sym} 400 1720 0 0 {name=l216 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1720 0 0 {name=OPNP2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1750 0 0 {name=l217 lab=OPENOK}
C {lab_pin.sym} 620 1720 0 0 {name=l218 lab=DONEB}
C {lab_pin.sym} 660 1690 0 0 {name=l219 lab=VBAT}
C {lab_pin.sym} 660 1720 0 0 {name=l220 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 1880 0 0 {name=OPNP3 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1910 0 0 {name=l221 lab=OPENOK}
C {lab_pin.sym} -420 1880 0 0 {name=l222 lab=PDB}
C {lab_pin.sym} -380 1850 0 0 {name=l223 lab=VBAT}
C {lab_pin.sym} -380 1880 0 0 {name=l224 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 1880 0 0 {name=OPNN1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 1850 0 0 {name=l225 lab=OPENOK}
C {lab_pin.sym} -160 1880 0 0 {name=l226 lab=OPEN_BAT}
C {lab_pin.sym} -120 1910 0 0 {name=l227 lab=opn_stack1}
C {lab_pin.sym} -120 1880 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 1880 0 0 {name=OPNN2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1850 0 0 {name=l229 lab=opn_stack1}
C {lab_pin.sym} 100 1880 0 0 {name=l230 lab=DONEB}
C {lab_pin.sym} 140 1910 0 0 {name=l231 lab=opn_stack2}
C {lab_pin.sym} 140 1880 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 1880 0 0 {name=OPNN3 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 1850 0 0 {name=l233 lab=opn_stack2}
C {lab_pin.sym} 360 1880 0 0 {name=l234 lab=PDB}
C {lab_pin.sym} 400 1910 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 400 1880 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1880 0 0 {name=SW1GP1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1910 0 0 {name=l237 lab=SW1_OFF_BAT}
C {lab_pin.sym} 620 1880 0 0 {name=l238 lab=OPENOK}
C {lab_pin.sym} 660 1850 0 0 {name=l239 lab=VBAT}
C {lab_pin.sym} 660 1880 0 0 {name=l240 lab=VBAT}
T {SW1 stays open while SW2 is on} 680 1900 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 2040 0 0 {name=SW1GP2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 2070 0 0 {name=l241 lab=SW1_OFF_BAT}
C {lab_pin.sym} -420 2040 0 0 {name=l242 lab=SW2B}
C {lab_pin.sym} -380 2010 0 0 {name=l243 lab=VBAT}
C {lab_pin.sym} -380 2040 0 0 {name=l244 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 2040 0 0 {name=SW1GN1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 2010 0 0 {name=l245 lab=SW1_OFF_BAT}
C {lab_pin.sym} -160 2040 0 0 {name=l246 lab=OPENOK}
C {lab_pin.sym} -120 2070 0 0 {name=l247 lab=sw1g_stack1}
C {lab_pin.sym} -120 2040 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 2040 0 0 {name=SW1GN2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 2010 0 0 {name=l249 lab=sw1g_stack1}
C {lab_pin.sym} 100 2040 0 0 {name=l250 lab=SW2B}
C {lab_pin.sym} 140 2070 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 140 2040 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 2040 0 0 {name=ARMGP1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=l253 lab=ARMB}
C {lab_pin.sym} 360 2040 0 0 {name=l254 lab=LIFTB}
C {lab_pin.sym} 400 2010 0 0 {name=l255 lab=VBAT}
C {lab_pin.sym} 400 2040 0 0 {name=l256 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 2040 0 0 {name=ARMGP2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 2070 0 0 {name=l257 lab=ARMB}
C {lab_pin.sym} 620 2040 0 0 {name=l258 lab=RESETB}
C {lab_pin.sym} 660 2010 0 0 {name=l259 lab=VBAT}
C {lab_pin.sym} 660 2040 0 0 {name=l260 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 2200 0 0 {name=ARMGP3 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 2230 0 0 {name=l261 lab=ARMB}
C {lab_pin.sym} -420 2200 0 0 {name=l262 lab=DONEB}
C {lab_pin.sym} -380 2170 0 0 {name=l263 lab=VBAT}
C {lab_pin.sym} -380 2200 0 0 {name=l264 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 2200 0 0 {name=ARMGN1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 2170 0 0 {name=l265 lab=ARMB}
C {lab_pin.sym} -160 2200 0 0 {name=l266 lab=LIFTB}
C {lab_pin.sym} -120 2230 0 0 {name=l267 lab=armg_stack1}
C {lab_pin.sym} -120 2200 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 2200 0 0 {name=ARMGN2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 2170 0 0 {name=l269 lab=armg_stack1}
C {lab_pin.sym} 100 2200 0 0 {name=l270 lab=RESETB}
C {lab_pin.sym} 140 2230 0 0 {name=l271 lab=armg_stack2}
C {lab_pin.sym} 140 2200 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 2200 0 0 {name=ARMGN3 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 2170 0 0 {name=l273 lab=armg_stack2}
C {lab_pin.sym} 360 2200 0 0 {name=l274 lab=DONEB}
C {lab_pin.sym} 400 2230 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 400 2200 0 0 {name=l276 lab=VSS}
T {lift time-out} -400 2290 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 2400 0 0 {name=MTO W=0.42 L=1.9 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 2430 0 0 {name=l277 lab=TIMEOUT_SOURCE}
C {lab_pin.sym} -420 2400 0 0 {name=l278 lab=IREF}
C {lab_pin.sym} -380 2370 0 0 {name=l279 lab=VBAT}
C {lab_pin.sym} -380 2400 0 0 {name=l280 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 2400 0 0 {name=MTOS W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 2430 0 0 {name=l281 lab=TIMEOUT_RAMP}
C {lab_pin.sym} -160 2400 0 0 {name=l282 lab=ARMB}
C {lab_pin.sym} -120 2370 0 0 {name=l283 lab=TIMEOUT_SOURCE}
C {lab_pin.sym} -120 2400 0 0 {name=l284 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 2400 0 0 {name=MTOR W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 2370 0 0 {name=l285 lab=TIMEOUT_RAMP}
C {lab_pin.sym} 100 2400 0 0 {name=l286 lab=ARMB}
C {lab_pin.sym} 140 2430 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 140 2400 0 0 {name=l288 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 2400 0 0 {name=CTO model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 2370 0 0 {name=l289 lab=TIMEOUT_RAMP}
C {lab_pin.sym} 380 2430 0 0 {name=l290 lab=VSS}
T {about 120 ns to the trip} 420 2420 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 2400 0 0 {name=TOI1P W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 2430 0 0 {name=l291 lab=TIMEOUT_B}
C {lab_pin.sym} 620 2400 0 0 {name=l292 lab=TIMEOUT_RAMP}
C {lab_pin.sym} 660 2370 0 0 {name=l293 lab=VBAT}
C {lab_pin.sym} 660 2400 0 0 {name=l294 lab=VBAT}
T {long channels limit crowbar on the slow ramp} 680 2420 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 2560 0 0 {name=TOI1N W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 2530 0 0 {name=l295 lab=TIMEOUT_B}
C {lab_pin.sym} -420 2560 0 0 {name=l296 lab=TIMEOUT_RAMP}
C {lab_pin.sym} -380 2590 0 0 {name=l297 lab=VSS}
C {lab_pin.sym} -380 2560 0 0 {name=l298 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 2560 0 0 {name=TOI2P W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 2590 0 0 {name=l299 lab=TIMEOUT}
C {lab_pin.sym} -160 2560 0 0 {name=l300 lab=TIMEOUT_B}
C {lab_pin.sym} -120 2530 0 0 {name=l301 lab=VBAT}
C {lab_pin.sym} -120 2560 0 0 {name=l302 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 2560 0 0 {name=TOI2N W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 2530 0 0 {name=l303 lab=TIMEOUT}
C {lab_pin.sym} 100 2560 0 0 {name=l304 lab=TIMEOUT_B}
C {lab_pin.sym} 140 2590 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 140 2560 0 0 {name=l306 lab=VSS}
T {delivery watchdog} -400 2650 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 2760 0 0 {name=MWD W=0.42 L=18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 2790 0 0 {name=l307 lab=WATCHDOG_SOURCE}
C {lab_pin.sym} -420 2760 0 0 {name=l308 lab=IREF}
C {lab_pin.sym} -380 2730 0 0 {name=l309 lab=VBAT}
C {lab_pin.sym} -380 2760 0 0 {name=l310 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 2760 0 0 {name=MWDS W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 2790 0 0 {name=l311 lab=WATCHDOG_RAMP}
C {lab_pin.sym} -160 2760 0 0 {name=l312 lab=SW2B}
C {lab_pin.sym} -120 2730 0 0 {name=l313 lab=WATCHDOG_SOURCE}
C {lab_pin.sym} -120 2760 0 0 {name=l314 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 2760 0 0 {name=MWDR W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 2730 0 0 {name=l315 lab=WATCHDOG_RAMP}
C {lab_pin.sym} 100 2760 0 0 {name=l316 lab=SW2B}
C {lab_pin.sym} 140 2790 0 0 {name=l317 lab=VSS}
C {lab_pin.sym} 140 2760 0 0 {name=l318 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 2760 0 0 {name=CWD model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 2730 0 0 {name=l319 lab=WATCHDOG_RAMP}
C {lab_pin.sym} 380 2790 0 0 {name=l320 lab=VSS}
T {about 3 us to the trip} 420 2780 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 2760 0 0 {name=WDI1P W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 2790 0 0 {name=l321 lab=WATCHDOG_B}
C {lab_pin.sym} 620 2760 0 0 {name=l322 lab=WATCHDOG_RAMP}
C {lab_pin.sym} 660 2730 0 0 {name=l323 lab=VBAT}
C {lab_pin.sym} 660 2760 0 0 {name=l324 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 2920 0 0 {name=WDI1N W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 2890 0 0 {name=l325 lab=WATCHDOG_B}
C {lab_pin.sym} -420 2920 0 0 {name=l326 lab=WATCHDOG_RAMP}
C {lab_pin.sym} -380 2950 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} -380 2920 0 0 {name=l328 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 2920 0 0 {name=WDI2P W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 2950 0 0 {name=l329 lab=WATCHDOG}
C {lab_pin.sym} -160 2920 0 0 {name=l330 lab=WATCHDOG_B}
C {lab_pin.sym} -120 2890 0 0 {name=l331 lab=VBAT}
C {lab_pin.sym} -120 2920 0 0 {name=l332 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 2920 0 0 {name=WDI2N W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 2890 0 0 {name=l333 lab=WATCHDOG}
C {lab_pin.sym} 100 2920 0 0 {name=l334 lab=WATCHDOG_B}
C {lab_pin.sym} 140 2950 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 140 2920 0 0 {name=l336 lab=VSS}
