v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cliresa_vdet.sch: StrongARM comparator of VSW against VBAT} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -620 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -200 -620 0 0 {name=p2 lab=VDDL}
C {iopin.sym} 0 -620 0 0 {name=p3 lab=VSS}
C {ipin.sym} 200 -620 0 0 {name=p4 lab=VSW}
C {ipin.sym} 400 -620 0 0 {name=p5 lab=CLK}
C {opin.sym} 600 -620 0 0 {name=p6 lab=BELOW_BAT}
T {clock level shifter} -400 -510 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -400 0 0 {name=CKIP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -370 0 0 {name=l1 lab=CLKB_LOW}
C {lab_pin.sym} -420 -400 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} -380 -430 0 0 {name=l3 lab=VDDL}
C {lab_pin.sym} -380 -400 0 0 {name=l4 lab=VDDL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 -400 0 0 {name=CKIN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 -430 0 0 {name=l5 lab=CLKB_LOW}
C {lab_pin.sym} -160 -400 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} -120 -370 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -120 -400 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -400 0 0 {name=MLS1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 -430 0 0 {name=l9 lab=SHIFT_A}
C {lab_pin.sym} 100 -400 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 140 -370 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 140 -400 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -400 0 0 {name=MLS2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 -430 0 0 {name=l13 lab=CLOCK}
C {lab_pin.sym} 360 -400 0 0 {name=l14 lab=CLKB_LOW}
C {lab_pin.sym} 400 -370 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 400 -400 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -400 0 0 {name=MLS3 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -370 0 0 {name=l17 lab=SHIFT_A}
C {lab_pin.sym} 620 -400 0 0 {name=l18 lab=CLOCK}
C {lab_pin.sym} 660 -430 0 0 {name=l19 lab=VBAT}
C {lab_pin.sym} 660 -400 0 0 {name=l20 lab=VBAT}
T {weak cross pair, no static current} 680 -380 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -240 0 0 {name=MLS4 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -210 0 0 {name=l21 lab=CLOCK}
C {lab_pin.sym} -420 -240 0 0 {name=l22 lab=SHIFT_A}
C {lab_pin.sym} -380 -270 0 0 {name=l23 lab=VBAT}
C {lab_pin.sym} -380 -240 0 0 {name=l24 lab=VBAT}
T {drives the core clock itself to save a buffer} -360 -220 0 0 0 0.2 0.2 {}
T {StrongARM core} -400 -150 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -40 0 0 {name=MTAIL W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -70 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} -420 -40 0 0 {name=l26 lab=CLOCK}
C {lab_pin.sym} -380 -10 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} -380 -40 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 -40 0 0 {name=MINA W=1.86 L=1 nf=1 mult=1 ad=0.5394 as=0.5394 pd=4.3 ps=4.3 nrd=0.1559 nrs=0.1559 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 -70 0 0 {name=l29 lab=DRAIN_A}
C {lab_pin.sym} -160 -40 0 0 {name=l30 lab=VSW}
C {lab_pin.sym} -120 -10 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} -120 -40 0 0 {name=l32 lab=VSS}
T {VSW input, narrower: sets the threshold above VBAT} -100 -20 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -40 0 0 {name=MINB W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 -70 0 0 {name=l33 lab=DRAIN_B}
C {lab_pin.sym} 100 -40 0 0 {name=l34 lab=VBAT}
C {lab_pin.sym} 140 -10 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 140 -40 0 0 {name=l36 lab=VSS}
T {input area sized for 18 mV at 3 sigma} 160 -20 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -40 0 0 {name=MLATNA W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 -70 0 0 {name=l37 lab=OUT_A}
C {lab_pin.sym} 360 -40 0 0 {name=l38 lab=OUT_B}
C {lab_pin.sym} 400 -10 0 0 {name=l39 lab=DRAIN_A}
C {lab_pin.sym} 400 -40 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -40 0 0 {name=MLATNB W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -70 0 0 {name=l41 lab=OUT_B}
C {lab_pin.sym} 620 -40 0 0 {name=l42 lab=OUT_A}
C {lab_pin.sym} 660 -10 0 0 {name=l43 lab=DRAIN_B}
C {lab_pin.sym} 660 -40 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 120 0 0 {name=MLATPA W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 150 0 0 {name=l45 lab=OUT_A}
C {lab_pin.sym} -420 120 0 0 {name=l46 lab=OUT_B}
C {lab_pin.sym} -380 90 0 0 {name=l47 lab=VBAT}
C {lab_pin.sym} -380 120 0 0 {name=l48 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 120 0 0 {name=MLATPB W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 150 0 0 {name=l49 lab=OUT_B}
C {lab_pin.sym} -160 120 0 0 {name=l50 lab=OUT_A}
C {lab_pin.sym} -120 90 0 0 {name=l51 lab=VBAT}
C {lab_pin.sym} -120 120 0 0 {name=l52 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 120 0 0 {name=MRSTA W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 150 0 0 {name=l53 lab=OUT_A}
C {lab_pin.sym} 100 120 0 0 {name=l54 lab=CLOCK}
C {lab_pin.sym} 140 90 0 0 {name=l55 lab=VBAT}
C {lab_pin.sym} 140 120 0 0 {name=l56 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 120 0 0 {name=MRSTB W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 150 0 0 {name=l57 lab=OUT_B}
C {lab_pin.sym} 360 120 0 0 {name=l58 lab=CLOCK}
C {lab_pin.sym} 400 90 0 0 {name=l59 lab=VBAT}
C {lab_pin.sym} 400 120 0 0 {name=l60 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 120 0 0 {name=MRSTDA W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 150 0 0 {name=l61 lab=DRAIN_A}
C {lab_pin.sym} 620 120 0 0 {name=l62 lab=CLOCK}
C {lab_pin.sym} 660 90 0 0 {name=l63 lab=VBAT}
C {lab_pin.sym} 660 120 0 0 {name=l64 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 280 0 0 {name=MRSTDB W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 310 0 0 {name=l65 lab=DRAIN_B}
C {lab_pin.sym} -420 280 0 0 {name=l66 lab=CLOCK}
C {lab_pin.sym} -380 250 0 0 {name=l67 lab=VBAT}
C {lab_pin.sym} -380 280 0 0 {name=l68 lab=VBAT}
T {output latch} -400 370 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 480 0 0 {name=BUFAP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 510 0 0 {name=l69 lab=SET_A}
C {lab_pin.sym} -420 480 0 0 {name=l70 lab=OUT_A}
C {lab_pin.sym} -380 450 0 0 {name=l71 lab=VBAT}
C {lab_pin.sym} -380 480 0 0 {name=l72 lab=VBAT}
T {equal loads on both outputs whatever the latch state} -360 500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 480 0 0 {name=BUFAN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 450 0 0 {name=l73 lab=SET_A}
C {lab_pin.sym} -160 480 0 0 {name=l74 lab=OUT_A}
C {lab_pin.sym} -120 510 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} -120 480 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 480 0 0 {name=BUFBP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 510 0 0 {name=l77 lab=SET_B}
C {lab_pin.sym} 100 480 0 0 {name=l78 lab=OUT_B}
C {lab_pin.sym} 140 450 0 0 {name=l79 lab=VBAT}
C {lab_pin.sym} 140 480 0 0 {name=l80 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 480 0 0 {name=BUFBN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 450 0 0 {name=l81 lab=SET_B}
C {lab_pin.sym} 360 480 0 0 {name=l82 lab=OUT_B}
C {lab_pin.sym} 400 510 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 400 480 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 480 0 0 {name=HOLDAP1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 510 0 0 {name=l85 lab=BELOW_N}
C {lab_pin.sym} 620 480 0 0 {name=l86 lab=SET_B}
C {lab_pin.sym} 660 450 0 0 {name=l87 lab=holda_stack1}
C {lab_pin.sym} 660 480 0 0 {name=l88 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 640 0 0 {name=HOLDAP2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 670 0 0 {name=l89 lab=holda_stack1}
C {lab_pin.sym} -420 640 0 0 {name=l90 lab=BELOW}
C {lab_pin.sym} -380 610 0 0 {name=l91 lab=VBAT}
C {lab_pin.sym} -380 640 0 0 {name=l92 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 640 0 0 {name=HOLDAN1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 610 0 0 {name=l93 lab=BELOW_N}
C {lab_pin.sym} -160 640 0 0 {name=l94 lab=SET_B}
C {lab_pin.sym} -120 670 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} -120 640 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 640 0 0 {name=HOLDAN2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 610 0 0 {name=l97 lab=BELOW_N}
C {lab_pin.sym} 100 640 0 0 {name=l98 lab=BELOW}
C {lab_pin.sym} 140 670 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 140 640 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 640 0 0 {name=HOLDBP1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l101 lab=BELOW}
C {lab_pin.sym} 360 640 0 0 {name=l102 lab=SET_A}
C {lab_pin.sym} 400 610 0 0 {name=l103 lab=holdb_stack1}
C {lab_pin.sym} 400 640 0 0 {name=l104 lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 640 0 0 {name=HOLDBP2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 670 0 0 {name=l105 lab=holdb_stack1}
C {lab_pin.sym} 620 640 0 0 {name=l106 lab=BELOW_N}
C {lab_pin.sym} 660 610 0 0 {name=l107 lab=VBAT}
C {lab_pin.sym} 660 640 0 0 {name=l108 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 800 0 0 {name=HOLDBN1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 770 0 0 {name=l109 lab=BELOW}
C {lab_pin.sym} -420 800 0 0 {name=l110 lab=SET_A}
C {lab_pin.sym} -380 830 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} -380 800 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 800 0 0 {name=HOLDBN2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 770 0 0 {name=l113 lab=BELOW}
C {lab_pin.sym} -160 800 0 0 {name=l114 lab=BELOW_N}
C {lab_pin.sym} -120 830 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} -120 800 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 800 0 0 {name=OUTIP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 830 0 0 {name=l117 lab=BELOW_BAT}
C {lab_pin.sym} 100 800 0 0 {name=l118 lab=BELOW_N}
C {lab_pin.sym} 140 770 0 0 {name=l119 lab=VBAT}
C {lab_pin.sym} 140 800 0 0 {name=l120 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 800 0 0 {name=OUTIN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l121 lab=BELOW_BAT}
C {lab_pin.sym} 360 800 0 0 {name=l122 lab=BELOW_N}
C {lab_pin.sym} 400 830 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 400 800 0 0 {name=l124 lab=VSS}
