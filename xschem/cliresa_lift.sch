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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 320 0 0 {name=PDIP W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 350 0 0 {name=l53 lab=PDB}
C {lab_pin.sym} -420 320 0 0 {name=l54 lab=PD_BAT}
C {lab_pin.sym} -380 290 0 0 {name=l55 lab=VBAT}
C {lab_pin.sym} -380 320 0 0 {name=l56 lab=VBAT}
T {strong, so the fast PDB rise does not ring past VBAT} -360 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 320 0 0 {name=PDIN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 290 0 0 {name=l57 lab=PDB}
C {lab_pin.sym} -160 320 0 0 {name=l58 lab=PD_BAT}
C {lab_pin.sym} -120 350 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} -120 320 0 0 {name=l60 lab=VSS}
T {minimum} -100 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 320 0 0 {name=RSTP1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 350 0 0 {name=l61 lab=RESET}
C {lab_pin.sym} 100 320 0 0 {name=l62 lab=OPEN_BAT}
C {lab_pin.sym} 140 290 0 0 {name=l63 lab=VBAT}
C {lab_pin.sym} 140 320 0 0 {name=l64 lab=VBAT}
T {RESET high while OPEN_BAT is low} 160 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 320 0 0 {name=RSTP2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 350 0 0 {name=l65 lab=RESET}
C {lab_pin.sym} 360 320 0 0 {name=l66 lab=PDB}
C {lab_pin.sym} 400 290 0 0 {name=l67 lab=VBAT}
C {lab_pin.sym} 400 320 0 0 {name=l68 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 320 0 0 {name=RSTN1 W=1.26 L=0.5 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l69 lab=RESET}
C {lab_pin.sym} 620 320 0 0 {name=l70 lab=OPEN_BAT}
C {lab_pin.sym} 660 350 0 0 {name=l71 lab=rst_stack1}
C {lab_pin.sym} 660 320 0 0 {name=l72 lab=VSS}
T {holds RESET against the EN edge through ENP2} 680 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 480 0 0 {name=RSTN2 W=1.26 L=0.5 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 450 0 0 {name=l73 lab=rst_stack1}
C {lab_pin.sym} -420 480 0 0 {name=l74 lab=PDB}
C {lab_pin.sym} -380 510 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} -380 480 0 0 {name=l76 lab=VSS}
T {lift latch} -400 530 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 640 0 0 {name=LATL1P W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 670 0 0 {name=l77 lab=LIFTB}
C {lab_pin.sym} -420 640 0 0 {name=l78 lab=LIFTED_BAT}
C {lab_pin.sym} -380 610 0 0 {name=l79 lab=VBAT}
C {lab_pin.sym} -380 640 0 0 {name=l80 lab=VBAT}
T {keeper, SENSE overrides it without a stack} -360 660 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 640 0 0 {name=LATL1N W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 610 0 0 {name=l81 lab=LIFTB}
C {lab_pin.sym} -160 640 0 0 {name=l82 lab=LIFTED_BAT}
C {lab_pin.sym} -120 670 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} -120 640 0 0 {name=l84 lab=VSS}
T {minimum} -100 660 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 640 0 0 {name=LATL1S W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 610 0 0 {name=l85 lab=LIFTB}
C {lab_pin.sym} 100 640 0 0 {name=l86 lab=SENSE}
C {lab_pin.sym} 140 670 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 140 640 0 0 {name=l88 lab=VSS}
T {pulls LIFTB down within the trip budget} 160 660 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 640 0 0 {name=LATL2P W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l89 lab=LIFTED_BAT}
C {lab_pin.sym} 360 640 0 0 {name=l90 lab=LIFTB}
C {lab_pin.sym} 400 610 0 0 {name=l91 lab=VBAT}
C {lab_pin.sym} 400 640 0 0 {name=l92 lab=VBAT}
T {drives LIFTED_BAT and the keeper} 420 660 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 640 0 0 {name=LATL2N W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 610 0 0 {name=l93 lab=LIFTED_BAT}
C {lab_pin.sym} 620 640 0 0 {name=l94 lab=LIFTB}
C {lab_pin.sym} 660 670 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 660 640 0 0 {name=l96 lab=VSS}
T {minimum} 680 660 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 800 0 0 {name=LATL2R W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 770 0 0 {name=l97 lab=LIFTED_BAT}
C {lab_pin.sym} -420 800 0 0 {name=l98 lab=RESET}
C {lab_pin.sym} -380 830 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} -380 800 0 0 {name=l100 lab=VSS}
T {overrides LATL2P until SENSE is cleared} -360 820 0 0 0 0.2 0.2 {}
T {done latch} -400 850 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 960 0 0 {name=LATD1S W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 930 0 0 {name=l101 lab=DONEB}
C {lab_pin.sym} -420 960 0 0 {name=l102 lab=STOP_BAT}
C {lab_pin.sym} -380 990 0 0 {name=l103 lab=stop_stack1}
C {lab_pin.sym} -380 960 0 0 {name=l104 lab=VSS}
T {minimum, each set input beats the keeper, STOP doubled for its stack} -360 980 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 960 0 0 {name=LATD1T W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 930 0 0 {name=l105 lab=DONEB}
C {lab_pin.sym} -160 960 0 0 {name=l106 lab=TIMEOUT}
C {lab_pin.sym} -120 990 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} -120 960 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 960 0 0 {name=LATD1W W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 930 0 0 {name=l109 lab=DONEB}
C {lab_pin.sym} 100 960 0 0 {name=l110 lab=WATCHDOG}
C {lab_pin.sym} 140 990 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 140 960 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 960 0 0 {name=LATD1P W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 990 0 0 {name=l113 lab=DONEB}
C {lab_pin.sym} 360 960 0 0 {name=l114 lab=DONE_BAT}
C {lab_pin.sym} 400 930 0 0 {name=l115 lab=VBAT}
C {lab_pin.sym} 400 960 0 0 {name=l116 lab=VBAT}
T {keeper, weaker than any set input} 420 980 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 960 0 0 {name=LATD1N W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 930 0 0 {name=l117 lab=DONEB}
C {lab_pin.sym} 620 960 0 0 {name=l118 lab=DONE_BAT}
C {lab_pin.sym} 660 990 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 660 960 0 0 {name=l120 lab=VSS}
T {minimum} 680 980 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 1120 0 0 {name=LATD2P W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1150 0 0 {name=l121 lab=DONE_BAT}
C {lab_pin.sym} -420 1120 0 0 {name=l122 lab=DONEB}
C {lab_pin.sym} -380 1090 0 0 {name=l123 lab=VBAT}
C {lab_pin.sym} -380 1120 0 0 {name=l124 lab=VBAT}
T {drives DONE_BAT and the EN gate} -360 1140 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 1120 0 0 {name=LATD2N W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 1090 0 0 {name=l125 lab=DONE_BAT}
C {lab_pin.sym} -160 1120 0 0 {name=l126 lab=DONEB}
C {lab_pin.sym} -120 1150 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} -120 1120 0 0 {name=l128 lab=VSS}
T {minimum} -100 1140 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 1120 0 0 {name=LATD2R W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1090 0 0 {name=l129 lab=DONE_BAT}
C {lab_pin.sym} 100 1120 0 0 {name=l130 lab=RESET}
C {lab_pin.sym} 140 1150 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 140 1120 0 0 {name=l132 lab=VSS}
T {overrides LATD2P while a set input is still high} 160 1140 0 0 0 0.2 0.2 {}
T {switch commands} -400 1170 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 1280 0 0 {name=ENP1 W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1310 0 0 {name=l133 lab=en_stack1}
C {lab_pin.sym} -420 1280 0 0 {name=l134 lab=DONE_BAT}
C {lab_pin.sym} -380 1250 0 0 {name=l135 lab=VBAT}
C {lab_pin.sym} -380 1280 0 0 {name=l136 lab=VBAT}
T {DONE_BAT at the rail, so no edge finds en_stack1 floating at VBAT. Wide, it feeds SW2GP} -360 1300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 1280 0 0 {name=ENP2 W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 1310 0 0 {name=l137 lab=EN}
C {lab_pin.sym} -160 1280 0 0 {name=l138 lab=RESET}
C {lab_pin.sym} -120 1250 0 0 {name=l139 lab=en_stack1}
C {lab_pin.sym} -120 1280 0 0 {name=l140 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 1280 0 0 {name=ENN1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1250 0 0 {name=l141 lab=EN}
C {lab_pin.sym} 100 1280 0 0 {name=l142 lab=DONE_BAT}
C {lab_pin.sym} 140 1310 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 140 1280 0 0 {name=l144 lab=VSS}
T {drops EN and SW2_ON_BAT on DONE_BAT} 160 1300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 1280 0 0 {name=ENN2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 1250 0 0 {name=l145 lab=EN}
C {lab_pin.sym} 360 1280 0 0 {name=l146 lab=RESET}
C {lab_pin.sym} 400 1310 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 400 1280 0 0 {name=l148 lab=VSS}
T {minimum} 420 1300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1280 0 0 {name=CLRP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1310 0 0 {name=l149 lab=CLR}
C {lab_pin.sym} 620 1280 0 0 {name=l150 lab=EN}
C {lab_pin.sym} 660 1250 0 0 {name=l151 lab=VBAT}
C {lab_pin.sym} 660 1280 0 0 {name=l152 lab=VBAT}
T {CLR drives three gates} 680 1300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 1440 0 0 {name=CLRN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1410 0 0 {name=l153 lab=CLR}
C {lab_pin.sym} -420 1440 0 0 {name=l154 lab=EN}
C {lab_pin.sym} -380 1470 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} -380 1440 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 1440 0 0 {name=SW2GP W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 1470 0 0 {name=l157 lab=SW2_ON_BAT}
C {lab_pin.sym} -160 1440 0 0 {name=l158 lab=LIFTB}
C {lab_pin.sym} -120 1410 0 0 {name=l159 lab=EN}
C {lab_pin.sym} -120 1440 0 0 {name=l160 lab=VBAT}
T {source on EN, so the end of the event needs no stack} -100 1460 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 1440 0 0 {name=SW2GN1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1410 0 0 {name=l161 lab=SW2_ON_BAT}
C {lab_pin.sym} 100 1440 0 0 {name=l162 lab=LIFTB}
C {lab_pin.sym} 140 1470 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 140 1440 0 0 {name=l164 lab=VSS}
T {holds SW2_ON_BAT low until the trip} 160 1460 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 1440 0 0 {name=SW2GN2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 1410 0 0 {name=l165 lab=SW2_ON_BAT}
C {lab_pin.sym} 360 1440 0 0 {name=l166 lab=CLR}
C {lab_pin.sym} 400 1470 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 400 1440 0 0 {name=l168 lab=VSS}
T {completes the SW2 turn-off} 420 1460 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1440 0 0 {name=SW2IP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1470 0 0 {name=l169 lab=SW2B}
C {lab_pin.sym} 620 1440 0 0 {name=l170 lab=SW2_ON_BAT}
C {lab_pin.sym} 660 1410 0 0 {name=l171 lab=VBAT}
C {lab_pin.sym} 660 1440 0 0 {name=l172 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 1600 0 0 {name=SW2IN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1570 0 0 {name=l173 lab=SW2B}
C {lab_pin.sym} -420 1600 0 0 {name=l174 lab=SW2_ON_BAT}
C {lab_pin.sym} -380 1630 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} -380 1600 0 0 {name=l176 lab=VSS}
T {minimum} -360 1620 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 1600 0 0 {name=SW1GP1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 1630 0 0 {name=l177 lab=SW1_OFF_BAT}
C {lab_pin.sym} -160 1600 0 0 {name=l178 lab=CLR}
C {lab_pin.sym} -120 1570 0 0 {name=l179 lab=VBAT}
C {lab_pin.sym} -120 1600 0 0 {name=l180 lab=VBAT}
T {minimum, slow SW1_OFF_BAT edges, SW1 has 3 ns} -100 1620 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 1600 0 0 {name=SW1GP2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1630 0 0 {name=l181 lab=SW1_OFF_BAT}
C {lab_pin.sym} 100 1600 0 0 {name=l182 lab=SW2B}
C {lab_pin.sym} 140 1570 0 0 {name=l183 lab=VBAT}
C {lab_pin.sym} 140 1600 0 0 {name=l184 lab=VBAT}
T {SW1 stays open while SW2 is on} 160 1620 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 1600 0 0 {name=SW1GN1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 1570 0 0 {name=l185 lab=SW1_OFF_BAT}
C {lab_pin.sym} 360 1600 0 0 {name=l186 lab=SW2B}
C {lab_pin.sym} 400 1630 0 0 {name=l187 lab=sw1g_stack1}
C {lab_pin.sym} 400 1600 0 0 {name=l188 lab=VSS}
T {CLR at the rail, it falls while SW2B holds the stack to the output} 420 1620 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1600 0 0 {name=SW1GN2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1570 0 0 {name=l189 lab=sw1g_stack1}
C {lab_pin.sym} 620 1600 0 0 {name=l190 lab=CLR}
C {lab_pin.sym} 660 1630 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 660 1600 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 1760 0 0 {name=ARMGP1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1790 0 0 {name=l193 lab=ARMB}
C {lab_pin.sym} -420 1760 0 0 {name=l194 lab=EN}
C {lab_pin.sym} -380 1730 0 0 {name=l195 lab=VBAT}
C {lab_pin.sym} -380 1760 0 0 {name=l196 lab=VBAT}
T {ARMB only resets the time-out ramp} -360 1780 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 1760 0 0 {name=ARMGP2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 1790 0 0 {name=l197 lab=ARMB}
C {lab_pin.sym} -160 1760 0 0 {name=l198 lab=LIFTB}
C {lab_pin.sym} -120 1730 0 0 {name=l199 lab=VBAT}
C {lab_pin.sym} -120 1760 0 0 {name=l200 lab=VBAT}
T {minimum, less LIFTB edge into ARMB} -100 1780 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 1760 0 0 {name=ARMGN1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1730 0 0 {name=l201 lab=ARMB}
C {lab_pin.sym} 100 1760 0 0 {name=l202 lab=EN}
C {lab_pin.sym} 140 1790 0 0 {name=l203 lab=armg_stack1}
C {lab_pin.sym} 140 1760 0 0 {name=l204 lab=VSS}
T {LIFTB at the rail, it falls while EN holds the stack to the output} 160 1780 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 1760 0 0 {name=ARMGN2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 1730 0 0 {name=l205 lab=armg_stack1}
C {lab_pin.sym} 360 1760 0 0 {name=l206 lab=LIFTB}
C {lab_pin.sym} 400 1790 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 400 1760 0 0 {name=l208 lab=VSS}
T {lift time-out} -400 1810 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 1920 0 0 {name=MTO W=0.42 L=1.9 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1950 0 0 {name=l209 lab=TIMEOUT_SOURCE}
C {lab_pin.sym} -420 1920 0 0 {name=l210 lab=IREF}
C {lab_pin.sym} -380 1890 0 0 {name=l211 lab=VBAT}
C {lab_pin.sym} -380 1920 0 0 {name=l212 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 1920 0 0 {name=MTOS W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 1950 0 0 {name=l213 lab=TIMEOUT_RAMP}
C {lab_pin.sym} -160 1920 0 0 {name=l214 lab=ARMB}
C {lab_pin.sym} -120 1890 0 0 {name=l215 lab=TIMEOUT_SOURCE}
C {lab_pin.sym} -120 1920 0 0 {name=l216 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 1920 0 0 {name=MTOR W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1890 0 0 {name=l217 lab=TIMEOUT_RAMP}
C {lab_pin.sym} 100 1920 0 0 {name=l218 lab=ARMB}
C {lab_pin.sym} 140 1950 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 140 1920 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 1920 0 0 {name=CTO model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 1890 0 0 {name=l221 lab=TIMEOUT_RAMP}
C {lab_pin.sym} 380 1950 0 0 {name=l222 lab=VSS}
T {about 120 ns to the trip} 420 1940 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1920 0 0 {name=TOI1P W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1950 0 0 {name=l223 lab=TIMEOUT_B}
C {lab_pin.sym} 620 1920 0 0 {name=l224 lab=TIMEOUT_RAMP}
C {lab_pin.sym} 660 1890 0 0 {name=l225 lab=VBAT}
C {lab_pin.sym} 660 1920 0 0 {name=l226 lab=VBAT}
T {long channels limit crowbar on the slow ramp} 680 1940 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 2080 0 0 {name=TOI1N W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 2050 0 0 {name=l227 lab=TIMEOUT_B}
C {lab_pin.sym} -420 2080 0 0 {name=l228 lab=TIMEOUT_RAMP}
C {lab_pin.sym} -380 2110 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} -380 2080 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 2080 0 0 {name=TOI2P W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 2110 0 0 {name=l231 lab=TIMEOUT}
C {lab_pin.sym} -160 2080 0 0 {name=l232 lab=TIMEOUT_B}
C {lab_pin.sym} -120 2050 0 0 {name=l233 lab=VBAT}
C {lab_pin.sym} -120 2080 0 0 {name=l234 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 2080 0 0 {name=TOI2N W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 2050 0 0 {name=l235 lab=TIMEOUT}
C {lab_pin.sym} 100 2080 0 0 {name=l236 lab=TIMEOUT_B}
C {lab_pin.sym} 140 2110 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 140 2080 0 0 {name=l238 lab=VSS}
T {delivery watchdog} -400 2130 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 2240 0 0 {name=MWD W=0.42 L=18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 2270 0 0 {name=l239 lab=WATCHDOG_SOURCE}
C {lab_pin.sym} -420 2240 0 0 {name=l240 lab=IREF}
C {lab_pin.sym} -380 2210 0 0 {name=l241 lab=VBAT}
C {lab_pin.sym} -380 2240 0 0 {name=l242 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 2240 0 0 {name=MWDS W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 2270 0 0 {name=l243 lab=WATCHDOG_RAMP}
C {lab_pin.sym} -160 2240 0 0 {name=l244 lab=SW2B}
C {lab_pin.sym} -120 2210 0 0 {name=l245 lab=WATCHDOG_SOURCE}
C {lab_pin.sym} -120 2240 0 0 {name=l246 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 2240 0 0 {name=MWDR W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 2210 0 0 {name=l247 lab=WATCHDOG_RAMP}
C {lab_pin.sym} 100 2240 0 0 {name=l248 lab=SW2B}
C {lab_pin.sym} 140 2270 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 140 2240 0 0 {name=l250 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 2240 0 0 {name=CWD model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 2210 0 0 {name=l251 lab=WATCHDOG_RAMP}
C {lab_pin.sym} 380 2270 0 0 {name=l252 lab=VSS}
T {about 3 us to the trip} 420 2260 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 2240 0 0 {name=WDI1P W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 2270 0 0 {name=l253 lab=WATCHDOG_B}
C {lab_pin.sym} 620 2240 0 0 {name=l254 lab=WATCHDOG_RAMP}
C {lab_pin.sym} 660 2210 0 0 {name=l255 lab=VBAT}
C {lab_pin.sym} 660 2240 0 0 {name=l256 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 2400 0 0 {name=WDI1N W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 2370 0 0 {name=l257 lab=WATCHDOG_B}
C {lab_pin.sym} -420 2400 0 0 {name=l258 lab=WATCHDOG_RAMP}
C {lab_pin.sym} -380 2430 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} -380 2400 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 2400 0 0 {name=WDI2P W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 2430 0 0 {name=l261 lab=WATCHDOG}
C {lab_pin.sym} -160 2400 0 0 {name=l262 lab=WATCHDOG_B}
C {lab_pin.sym} -120 2370 0 0 {name=l263 lab=VBAT}
C {lab_pin.sym} -120 2400 0 0 {name=l264 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 2400 0 0 {name=WDI2N W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 2370 0 0 {name=l265 lab=WATCHDOG}
C {lab_pin.sym} 100 2400 0 0 {name=l266 lab=WATCHDOG_B}
C {lab_pin.sym} 140 2430 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 140 2400 0 0 {name=l268 lab=VSS}
C {capa.sym} 0 2700 0 0 {name=CWREF_STACK1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2670 0 0 {name=l269 sig_type=std_logic lab=REF_STACK1}
C {lab_pin.sym} 0 2730 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {capa.sym} 160 2700 0 0 {name=CWIREF m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 160 2670 0 0 {name=l271 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 160 2730 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {capa.sym} 320 2700 0 0 {name=CWREF_STACK2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 2670 0 0 {name=l273 sig_type=std_logic lab=REF_STACK2}
C {lab_pin.sym} 320 2730 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {capa.sym} 480 2700 0 0 {name=CWREF_STACK3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 2670 0 0 {name=l275 sig_type=std_logic lab=REF_STACK3}
C {lab_pin.sym} 480 2730 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {capa.sym} 640 2700 0 0 {name=CWREF_STACK4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 2670 0 0 {name=l277 sig_type=std_logic lab=REF_STACK4}
C {lab_pin.sym} 640 2730 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {capa.sym} 800 2700 0 0 {name=CWREF_STACK5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 2670 0 0 {name=l279 sig_type=std_logic lab=REF_STACK5}
C {lab_pin.sym} 800 2730 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {capa.sym} 960 2700 0 0 {name=CWREF_STACK6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 2670 0 0 {name=l281 sig_type=std_logic lab=REF_STACK6}
C {lab_pin.sym} 960 2730 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {capa.sym} 1120 2700 0 0 {name=CWREF_STACK7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 2670 0 0 {name=l283 sig_type=std_logic lab=REF_STACK7}
C {lab_pin.sym} 1120 2730 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {capa.sym} 1280 2700 0 0 {name=CWREF_STACK8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 2670 0 0 {name=l285 sig_type=std_logic lab=REF_STACK8}
C {lab_pin.sym} 1280 2730 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {capa.sym} 1440 2700 0 0 {name=CWREF_STACK9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 2670 0 0 {name=l287 sig_type=std_logic lab=REF_STACK9}
C {lab_pin.sym} 1440 2730 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 2700 0 0 {name=CWRESET m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 2670 0 0 {name=l289 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1600 2730 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {capa.sym} 1760 2700 0 0 {name=CWPDB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1760 2670 0 0 {name=l291 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1760 2730 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 2700 0 0 {name=CWRST_STACK1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1920 2670 0 0 {name=l293 sig_type=std_logic lab=rst_stack1}
C {lab_pin.sym} 1920 2730 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {capa.sym} 2080 2700 0 0 {name=CWLIFTB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2080 2670 0 0 {name=l295 sig_type=std_logic lab=LIFTB}
C {lab_pin.sym} 2080 2730 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {capa.sym} 2240 2700 0 0 {name=CWLIFTED_BAT m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 2670 0 0 {name=l297 sig_type=std_logic lab=LIFTED_BAT}
C {lab_pin.sym} 2240 2730 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {capa.sym} 2400 2700 0 0 {name=CWDONEB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 2670 0 0 {name=l299 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 2400 2730 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {capa.sym} 2560 2700 0 0 {name=CWTIMEOUT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2560 2670 0 0 {name=l301 sig_type=std_logic lab=TIMEOUT}
C {lab_pin.sym} 2560 2730 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {capa.sym} 2720 2700 0 0 {name=CWWATCHDOG m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2720 2670 0 0 {name=l303 sig_type=std_logic lab=WATCHDOG}
C {lab_pin.sym} 2720 2730 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {capa.sym} 2880 2700 0 0 {name=CWDONE_BAT m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2880 2670 0 0 {name=l305 sig_type=std_logic lab=DONE_BAT}
C {lab_pin.sym} 2880 2730 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {capa.sym} 3040 2700 0 0 {name=CWEN_STACK1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3040 2670 0 0 {name=l307 sig_type=std_logic lab=en_stack1}
C {lab_pin.sym} 3040 2730 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {capa.sym} 3200 2700 0 0 {name=CWEN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 2670 0 0 {name=l309 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3200 2730 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {capa.sym} 3360 2700 0 0 {name=CWCLR m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 2670 0 0 {name=l311 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 3360 2730 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {capa.sym} 3520 2700 0 0 {name=CWSW2_ON_BAT m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3520 2670 0 0 {name=l313 sig_type=std_logic lab=SW2_ON_BAT}
C {lab_pin.sym} 3520 2730 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {capa.sym} 3680 2700 0 0 {name=CWSW2B m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3680 2670 0 0 {name=l315 sig_type=std_logic lab=SW2B}
C {lab_pin.sym} 3680 2730 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {capa.sym} 3840 2700 0 0 {name=CWSW1_OFF_BAT m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3840 2670 0 0 {name=l317 sig_type=std_logic lab=SW1_OFF_BAT}
C {lab_pin.sym} 3840 2730 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {capa.sym} 4000 2700 0 0 {name=CWSW1G_STACK1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4000 2670 0 0 {name=l319 sig_type=std_logic lab=sw1g_stack1}
C {lab_pin.sym} 4000 2730 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {capa.sym} 4160 2700 0 0 {name=CWARMB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4160 2670 0 0 {name=l321 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 4160 2730 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {capa.sym} 4320 2700 0 0 {name=CWARMG_STACK1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4320 2670 0 0 {name=l323 sig_type=std_logic lab=armg_stack1}
C {lab_pin.sym} 4320 2730 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {capa.sym} 4480 2700 0 0 {name=CWTIMEOUT_SOURCE m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4480 2670 0 0 {name=l325 sig_type=std_logic lab=TIMEOUT_SOURCE}
C {lab_pin.sym} 4480 2730 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {capa.sym} 4640 2700 0 0 {name=CWTIMEOUT_RAMP m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4640 2670 0 0 {name=l327 sig_type=std_logic lab=TIMEOUT_RAMP}
C {lab_pin.sym} 4640 2730 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {capa.sym} 4800 2700 0 0 {name=CWTIMEOUT_B m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4800 2670 0 0 {name=l329 sig_type=std_logic lab=TIMEOUT_B}
C {lab_pin.sym} 4800 2730 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {capa.sym} 4960 2700 0 0 {name=CWWATCHDOG_SOURCE m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4960 2670 0 0 {name=l331 sig_type=std_logic lab=WATCHDOG_SOURCE}
C {lab_pin.sym} 4960 2730 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {capa.sym} 5120 2700 0 0 {name=CWWATCHDOG_RAMP m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5120 2670 0 0 {name=l333 sig_type=std_logic lab=WATCHDOG_RAMP}
C {lab_pin.sym} 5120 2730 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {capa.sym} 5280 2700 0 0 {name=CWWATCHDOG_B m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5280 2670 0 0 {name=l335 sig_type=std_logic lab=WATCHDOG_B}
C {lab_pin.sym} 5280 2730 0 0 {name=l336 sig_type=std_logic lab=VSS}
T {estimated wire loads} 0 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 3000 0 0 {name=LATD1E W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 2970 0 0 {name=l900 lab=stop_stack1}
C {lab_pin.sym} -420 3000 0 0 {name=l901 lab=PDB}
C {lab_pin.sym} -380 3030 0 0 {name=l902 lab=VSS}
C {lab_pin.sym} -380 3000 0 0 {name=l903 lab=VSS}
T {With VDDL absent every up-shifted line sits at VBAT, so STOP and RESET would both hold the done latch and crowbar it; PD takes STOP out.} -340 3040 0 0 0 0.2 0.2 {}
C {capa.sym} 400 3000 0 0 {name=CWSTOP_STACK1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 2970 0 0 {name=l904 lab=stop_stack1}
C {lab_pin.sym} 400 3030 0 0 {name=l905 lab=VSS}
