v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cliresa_vdet.sch : StrongARM comparator of VSW against VBAT} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -620 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -200 -620 0 0 {name=p2 lab=VDDL}
C {iopin.sym} 0 -620 0 0 {name=p3 lab=VSS}
C {ipin.sym} 200 -620 0 0 {name=p4 lab=VSW}
C {ipin.sym} 400 -620 0 0 {name=p5 lab=CLK}
C {opin.sym} 600 -620 0 0 {name=p6 lab=BELOW_BAT}
T {clock inverters} -400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -390 0 0 {name=CKIN W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -420 0 0 {name=l1 lab=CLKB_LOW}
C {lab_pin.sym} -420 -390 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} -380 -360 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -380 -390 0 0 {name=l4 lab=VSS}
T {minimum, one gate load} -360 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -390 0 0 {name=CKIP W=0.84 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 -420 0 0 {name=l5 lab=VDDL}
C {lab_pin.sym} -120 -390 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} -80 -360 0 0 {name=l7 lab=CLKB_LOW}
C {lab_pin.sym} -80 -390 0 0 {name=l8 lab=VDDL}
T {twice CKIN for even edges} -60 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -390 0 0 {name=CKDN W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -420 0 0 {name=l9 lab=CLK_D}
C {lab_pin.sym} 180 -390 0 0 {name=l10 lab=CLKB_LOW}
C {lab_pin.sym} 220 -360 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -390 0 0 {name=l12 lab=VSS}
T {drives MTAIL and MLS1D} 240 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -390 0 0 {name=CKDP W=0.84 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -420 0 0 {name=l13 lab=VDDL}
C {lab_pin.sym} 480 -390 0 0 {name=l14 lab=CLKB_LOW}
C {lab_pin.sym} 520 -360 0 0 {name=l15 lab=CLK_D}
C {lab_pin.sym} 520 -390 0 0 {name=l16 lab=VDDL}
T {twice CKDN} 540 -350 0 0 0.15 0.15 {}
T {reset clock shifter} -400 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -40 0 0 {name=MLS1 W=0.84 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -70 0 0 {name=l17 lab=SHIFT_A}
C {lab_pin.sym} -420 -40 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} -380 -10 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -380 -40 0 0 {name=l20 lab=VSS}
T {on CLK itself, so SHIFT_A falls before MLS2 lets CLOCK go} -360 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 -40 0 0 {name=MLS1D W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 -70 0 0 {name=l21 lab=SHIFT_A}
C {lab_pin.sym} -120 -40 0 0 {name=l22 lab=CLK_D}
C {lab_pin.sym} -80 -10 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -80 -40 0 0 {name=l24 lab=VSS}
T {holds SHIFT_A until CLOCK has fallen} -60 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -40 0 0 {name=MLS2 W=0.84 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l25 lab=CLOCK}
C {lab_pin.sym} 180 -40 0 0 {name=l26 lab=CLKB_LOW}
C {lab_pin.sym} 220 -10 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 -40 0 0 {name=l28 lab=VSS}
T {matches MLS1} 240 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -40 0 0 {name=MLS3 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -70 0 0 {name=l29 lab=VBAT}
C {lab_pin.sym} 480 -40 0 0 {name=l30 lab=CLOCK}
C {lab_pin.sym} 520 -10 0 0 {name=l31 lab=SHIFT_A}
C {lab_pin.sym} 520 -40 0 0 {name=l32 lab=VBAT}
T {long, less crowbar current} 540 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -40 0 0 {name=MLS4 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l33 lab=VBAT}
C {lab_pin.sym} 780 -40 0 0 {name=l34 lab=SHIFT_A}
C {lab_pin.sym} 820 -10 0 0 {name=l35 lab=CLOCK}
C {lab_pin.sym} 820 -40 0 0 {name=l36 lab=VBAT}
T {matches MLS3, CLOCK drives only the resets} 840 0 0 0 0.15 0.15 {}
T {input switches} -400 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 310 0 0 {name=MSWA W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 280 0 0 {name=l37 lab=VSW}
C {lab_pin.sym} -420 310 0 0 {name=l38 lab=CLOCK}
C {lab_pin.sym} -380 340 0 0 {name=l39 lab=GATE_A}
C {lab_pin.sym} -380 310 0 0 {name=l40 lab=VBAT}
T {tracks VSW in reset and holds it while the core decides, so a VSW step cannot kick the core} -360 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 310 0 0 {name=MSWB W=0.54 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 280 0 0 {name=l41 lab=VBAT}
C {lab_pin.sym} -120 310 0 0 {name=l42 lab=CLOCK}
C {lab_pin.sym} -80 340 0 0 {name=l43 lab=GATE_B}
C {lab_pin.sym} -80 310 0 0 {name=l44 lab=VBAT}
T {scaled with MINB, so charge injection and kickback cancel} -60 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 310 0 0 {name=CGA model=cap_mim_m3_1 W=4.42 L=4.42 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 280 0 0 {name=l45 lab=GATE_A}
C {lab_pin.sym} 200 340 0 0 {name=l46 lab=VSS}
T {holds the sample against the kickback of MINA} 240 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 310 0 0 {name=CGB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 280 0 0 {name=l47 lab=GATE_B}
C {lab_pin.sym} 500 340 0 0 {name=l48 lab=VSS}
T {scaled with MINB} 540 350 0 0 0.15 0.15 {}
T {StrongARM core} -400 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 660 0 0 {name=MTAIL W=0.42 L=1.2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 630 0 0 {name=l49 lab=TAIL}
C {lab_pin.sym} -420 660 0 0 {name=l50 lab=CLK_D}
C {lab_pin.sym} -380 690 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} -380 660 0 0 {name=l52 lab=VSS}
T {gate at VDDL, about 13 uA keeps the pair near weak inversion} -360 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 660 0 0 {name=MINA W=1.56 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 630 0 0 {name=l53 lab=DRAIN_A}
C {lab_pin.sym} -120 660 0 0 {name=l54 lab=GATE_A}
C {lab_pin.sym} -80 690 0 0 {name=l55 lab=TAIL}
C {lab_pin.sym} -80 660 0 0 {name=l56 lab=VSS}
T {narrower than MINB, sets the threshold near +21 mV} -60 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 660 0 0 {name=MINB W=2 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l57 lab=DRAIN_B}
C {lab_pin.sym} 180 660 0 0 {name=l58 lab=GATE_B}
C {lab_pin.sym} 220 690 0 0 {name=l59 lab=TAIL}
C {lab_pin.sym} 220 660 0 0 {name=l60 lab=VSS}
T {area for 18 mV offset at 3 sigma} 240 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 660 0 0 {name=MLATNA W=0.84 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l61 lab=OUT_A}
C {lab_pin.sym} 480 660 0 0 {name=l62 lab=OUT_B}
C {lab_pin.sym} 520 690 0 0 {name=l63 lab=DRAIN_A}
C {lab_pin.sym} 520 660 0 0 {name=l64 lab=VSS}
T {regeneration within 2 ns at ss_cold} 540 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 660 0 0 {name=MLATNB W=0.84 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l65 lab=OUT_B}
C {lab_pin.sym} 780 660 0 0 {name=l66 lab=OUT_A}
C {lab_pin.sym} 820 690 0 0 {name=l67 lab=DRAIN_B}
C {lab_pin.sym} 820 660 0 0 {name=l68 lab=VSS}
T {matches MLATNA} 840 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 820 0 0 {name=MLATPA W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 790 0 0 {name=l69 lab=VBAT}
C {lab_pin.sym} -420 820 0 0 {name=l70 lab=OUT_B}
C {lab_pin.sym} -380 850 0 0 {name=l71 lab=OUT_A}
C {lab_pin.sym} -380 820 0 0 {name=l72 lab=VBAT}
T {minimum} -360 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 820 0 0 {name=MLATPB W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 790 0 0 {name=l73 lab=VBAT}
C {lab_pin.sym} -120 820 0 0 {name=l74 lab=OUT_A}
C {lab_pin.sym} -80 850 0 0 {name=l75 lab=OUT_B}
C {lab_pin.sym} -80 820 0 0 {name=l76 lab=VBAT}
T {matches MLATPA} -60 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 820 0 0 {name=MRSTA W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 790 0 0 {name=l77 lab=VBAT}
C {lab_pin.sym} 180 820 0 0 {name=l78 lab=CLOCK}
C {lab_pin.sym} 220 850 0 0 {name=l79 lab=OUT_A}
C {lab_pin.sym} 220 820 0 0 {name=l80 lab=VBAT}
T {resets OUT_A within the low half clock} 240 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 820 0 0 {name=MRSTB W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 790 0 0 {name=l81 lab=VBAT}
C {lab_pin.sym} 480 820 0 0 {name=l82 lab=CLOCK}
C {lab_pin.sym} 520 850 0 0 {name=l83 lab=OUT_B}
C {lab_pin.sym} 520 820 0 0 {name=l84 lab=VBAT}
T {matches MRSTA} 540 860 0 0 0.15 0.15 {}
T {output latch} -400 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 1170 0 0 {name=SETP W=0.84 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1140 0 0 {name=l85 lab=VBAT}
C {lab_pin.sym} -420 1170 0 0 {name=l86 lab=OUT_B}
C {lab_pin.sym} -380 1200 0 0 {name=l87 lab=BELOW_BAT}
C {lab_pin.sym} -380 1170 0 0 {name=l88 lab=VBAT}
T {sets below, overpowers HOLDN} -360 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 1170 0 0 {name=CLRP W=0.84 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 1140 0 0 {name=l89 lab=VBAT}
C {lab_pin.sym} -120 1170 0 0 {name=l90 lab=OUT_A}
C {lab_pin.sym} -80 1200 0 0 {name=l91 lab=BELOW_N}
C {lab_pin.sym} -80 1170 0 0 {name=l92 lab=VBAT}
T {clears below, overpowers HOLDNN} -60 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1170 0 0 {name=HOLDP W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1140 0 0 {name=l93 lab=VBAT}
C {lab_pin.sym} 180 1170 0 0 {name=l94 lab=BELOW_N}
C {lab_pin.sym} 220 1200 0 0 {name=l95 lab=BELOW_BAT}
C {lab_pin.sym} 220 1170 0 0 {name=l96 lab=VBAT}
T {keeper} 240 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1170 0 0 {name=HOLDN W=0.42 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 1140 0 0 {name=l97 lab=BELOW_BAT}
C {lab_pin.sym} 480 1170 0 0 {name=l98 lab=BELOW_N}
C {lab_pin.sym} 520 1200 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 520 1170 0 0 {name=l100 lab=VSS}
T {weak keeper, loses to SETP at every corner} 540 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1170 0 0 {name=HOLDNP W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1140 0 0 {name=l101 lab=VBAT}
C {lab_pin.sym} 780 1170 0 0 {name=l102 lab=BELOW_BAT}
C {lab_pin.sym} 820 1200 0 0 {name=l103 lab=BELOW_N}
C {lab_pin.sym} 820 1170 0 0 {name=l104 lab=VBAT}
T {keeper} 840 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 1330 0 0 {name=HOLDNN W=0.42 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1300 0 0 {name=l105 lab=BELOW_N}
C {lab_pin.sym} -420 1330 0 0 {name=l106 lab=BELOW_BAT}
C {lab_pin.sym} -380 1360 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} -380 1330 0 0 {name=l108 lab=VSS}
T {weak keeper, loses to CLRP at every corner} -360 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 1330 0 0 {name=CBELN model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 1300 0 0 {name=l109 lab=BELOW_N}
C {lab_pin.sym} -100 1360 0 0 {name=l110 lab=VSS}
T {slows the keepers' snap, which the solver otherwise rings past the rails} -60 1370 0 0 0.15 0.15 {}
T {reset and preset without VDDL} -400 1570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 1680 0 0 {name=MABSP W=4 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1650 0 0 {name=l111 lab=VBAT}
C {lab_pin.sym} -420 1680 0 0 {name=l112 lab=VBAT}
C {lab_pin.sym} -380 1710 0 0 {name=l113 lab=ABSENT}
C {lab_pin.sym} -380 1680 0 0 {name=l114 lab=VBAT}
T {always off, its leakage lifts ABSENT without VDDL} -360 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 1680 0 0 {name=MABSN W=0.42 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 1650 0 0 {name=l115 lab=ABSENT}
C {lab_pin.sym} -120 1680 0 0 {name=l116 lab=VDDL}
C {lab_pin.sym} -80 1710 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} -80 1680 0 0 {name=l118 lab=VSS}
T {long, leaks far less than MABSP at 0 C} -60 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1680 0 0 {name=MCKOFF W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1650 0 0 {name=l119 lab=CLOCK}
C {lab_pin.sym} 180 1680 0 0 {name=l120 lab=ABSENT}
C {lab_pin.sym} 220 1710 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 220 1680 0 0 {name=l122 lab=VSS}
T {holds the core in reset without VDDL} 240 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1680 0 0 {name=MBELF W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 1650 0 0 {name=l123 lab=BELOW_N}
C {lab_pin.sym} 480 1680 0 0 {name=l124 lab=ABSENT}
C {lab_pin.sym} 520 1710 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 520 1680 0 0 {name=l126 lab=VSS}
T {sets below without VDDL, so the latch never rests balanced} 540 1720 0 0 0.15 0.15 {}
T {estimated wire loads} -400 1920 0 0 0.3 0.3 {}
C {capa.sym} -400 2030 0 0 {name=CWCLK m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 2000 0 0 {name=l127 lab=CLK}
C {lab_pin.sym} -400 2060 0 0 {name=l128 lab=VSS}
T {pin to inverter} -360 2070 0 0 0.15 0.15 {}
C {capa.sym} -100 2030 0 0 {name=CWVSW m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 2000 0 0 {name=l129 lab=VSW}
C {lab_pin.sym} -100 2060 0 0 {name=l130 lab=VSS}
T {pin to MSWA} -60 2070 0 0 0.15 0.15 {}
C {capa.sym} 200 2030 0 0 {name=CWGATEA m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2000 0 0 {name=l131 lab=GATE_A}
C {lab_pin.sym} 200 2060 0 0 {name=l132 lab=VSS}
T {local} 240 2070 0 0 0.15 0.15 {}
C {capa.sym} 500 2030 0 0 {name=CWGATEB m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 2000 0 0 {name=l133 lab=GATE_B}
C {lab_pin.sym} 500 2060 0 0 {name=l134 lab=VSS}
T {matches GATE_A} 540 2070 0 0 0.15 0.15 {}
C {capa.sym} 800 2030 0 0 {name=CWCLKB m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 2000 0 0 {name=l135 lab=CLKB_LOW}
C {lab_pin.sym} 800 2060 0 0 {name=l136 lab=VSS}
T {local} 840 2070 0 0 0.15 0.15 {}
C {capa.sym} -400 2190 0 0 {name=CWCLKD m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 2160 0 0 {name=l137 lab=CLK_D}
C {lab_pin.sym} -400 2220 0 0 {name=l138 lab=VSS}
T {to the tail} -360 2230 0 0 0.15 0.15 {}
C {capa.sym} -100 2190 0 0 {name=CWSHIFT m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 2160 0 0 {name=l139 lab=SHIFT_A}
C {lab_pin.sym} -100 2220 0 0 {name=l140 lab=VSS}
T {cross pair} -60 2230 0 0 0.15 0.15 {}
C {capa.sym} 200 2190 0 0 {name=CWCLOCK m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2160 0 0 {name=l141 lab=CLOCK}
C {lab_pin.sym} 200 2220 0 0 {name=l142 lab=VSS}
T {spans shifter, switches and resets} 240 2230 0 0 0.15 0.15 {}
C {capa.sym} 500 2190 0 0 {name=CWTAIL m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 2160 0 0 {name=l143 lab=TAIL}
C {lab_pin.sym} 500 2220 0 0 {name=l144 lab=VSS}
T {shared diffusion} 540 2230 0 0 0.15 0.15 {}
C {capa.sym} 800 2190 0 0 {name=CWDRA m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 2160 0 0 {name=l145 lab=DRAIN_A}
C {lab_pin.sym} 800 2220 0 0 {name=l146 lab=VSS}
T {shared diffusion} 840 2230 0 0 0.15 0.15 {}
C {capa.sym} -400 2350 0 0 {name=CWDRB m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 2320 0 0 {name=l147 lab=DRAIN_B}
C {lab_pin.sym} -400 2380 0 0 {name=l148 lab=VSS}
T {matches DRAIN_A} -360 2390 0 0 0.15 0.15 {}
C {capa.sym} -100 2350 0 0 {name=CWOUTA m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 2320 0 0 {name=l149 lab=OUT_A}
C {lab_pin.sym} -100 2380 0 0 {name=l150 lab=VSS}
T {latch to output stage} -60 2390 0 0 0.15 0.15 {}
C {capa.sym} 200 2350 0 0 {name=CWOUTB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2320 0 0 {name=l151 lab=OUT_B}
C {lab_pin.sym} 200 2380 0 0 {name=l152 lab=VSS}
T {matches OUT_A} 240 2390 0 0 0.15 0.15 {}
C {capa.sym} 500 2350 0 0 {name=CWBELN m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 2320 0 0 {name=l153 lab=BELOW_N}
C {lab_pin.sym} 500 2380 0 0 {name=l154 lab=VSS}
T {local} 540 2390 0 0 0.15 0.15 {}
C {capa.sym} 800 2350 0 0 {name=CWBEL m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 2320 0 0 {name=l155 lab=BELOW_BAT}
C {lab_pin.sym} 800 2380 0 0 {name=l156 lab=VSS}
T {to the pin} 840 2390 0 0 0.15 0.15 {}
C {capa.sym} -400 2510 0 0 {name=CWABS m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 2480 0 0 {name=l157 lab=ABSENT}
C {lab_pin.sym} -400 2540 0 0 {name=l158 lab=VSS}
T {local} -360 2550 0 0 0.15 0.15 {}
