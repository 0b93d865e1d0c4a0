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
T {clock shifter} -400 -500 0 0 0.3 0.3 {}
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
T {second stage delays MLS1} 240 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -390 0 0 {name=CKDP W=0.84 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -420 0 0 {name=l13 lab=VDDL}
C {lab_pin.sym} 480 -390 0 0 {name=l14 lab=CLKB_LOW}
C {lab_pin.sym} 520 -360 0 0 {name=l15 lab=CLK_D}
C {lab_pin.sym} 520 -390 0 0 {name=l16 lab=VDDL}
T {twice CKDN} 540 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -390 0 0 {name=MLS1 W=1.5 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -420 0 0 {name=l17 lab=SHIFT_A}
C {lab_pin.sym} 780 -390 0 0 {name=l18 lab=CLK_D}
C {lab_pin.sym} 820 -360 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 -390 0 0 {name=l20 lab=VSS}
T {releases SHIFT_A only after CLOCK has fallen, so it is never left floating} 840 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -230 0 0 {name=MLS2 W=1.5 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -260 0 0 {name=l21 lab=CLOCK}
C {lab_pin.sym} -420 -230 0 0 {name=l22 lab=CLKB_LOW}
C {lab_pin.sym} -380 -200 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -380 -230 0 0 {name=l24 lab=VSS}
T {beats MLS4 at VDDL 1.62 V, VBAT 3.6 V} -360 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -230 0 0 {name=MLS3 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 -260 0 0 {name=l25 lab=VBAT}
C {lab_pin.sym} -120 -230 0 0 {name=l26 lab=CLOCK}
C {lab_pin.sym} -80 -200 0 0 {name=l27 lab=SHIFT_A}
C {lab_pin.sym} -80 -230 0 0 {name=l28 lab=VBAT}
T {minimum, short to limit the kick from CLOCK} -60 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -230 0 0 {name=MLS4 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -260 0 0 {name=l29 lab=VBAT}
C {lab_pin.sym} 180 -230 0 0 {name=l30 lab=SHIFT_A}
C {lab_pin.sym} 220 -200 0 0 {name=l31 lab=CLOCK}
C {lab_pin.sym} 220 -230 0 0 {name=l32 lab=VBAT}
T {minimum, charges the core clock} 240 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -230 0 0 {name=MABSP W=4 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -260 0 0 {name=l33 lab=VBAT}
C {lab_pin.sym} 480 -230 0 0 {name=l34 lab=VBAT}
C {lab_pin.sym} 520 -200 0 0 {name=l35 lab=ABSENT}
C {lab_pin.sym} 520 -230 0 0 {name=l36 lab=VBAT}
T {always off, its leakage lifts ABSENT without VDDL} 540 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -230 0 0 {name=MABSN W=0.42 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -260 0 0 {name=l37 lab=ABSENT}
C {lab_pin.sym} 780 -230 0 0 {name=l38 lab=VDDL}
C {lab_pin.sym} 820 -200 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 -230 0 0 {name=l40 lab=VSS}
T {long, leaks far less than MABSP} 840 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -70 0 0 {name=MCKOFF W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -100 0 0 {name=l41 lab=CLOCK}
C {lab_pin.sym} -420 -70 0 0 {name=l42 lab=ABSENT}
C {lab_pin.sym} -380 -40 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} -380 -70 0 0 {name=l44 lab=VSS}
T {holds the core in reset without VDDL} -360 -30 0 0 0.15 0.15 {}
T {StrongARM core} -400 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 260 0 0 {name=MTAIL W=0.42 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 230 0 0 {name=l45 lab=TAIL}
C {lab_pin.sym} -420 260 0 0 {name=l46 lab=CLOCK}
C {lab_pin.sym} -380 290 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -380 260 0 0 {name=l48 lab=VSS}
T {long, limits the tail current so the pair runs near weak inversion} -360 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 260 0 0 {name=MINA W=1.56 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 230 0 0 {name=l49 lab=DRAIN_A}
C {lab_pin.sym} -120 260 0 0 {name=l50 lab=VSW}
C {lab_pin.sym} -80 290 0 0 {name=l51 lab=TAIL}
C {lab_pin.sym} -80 260 0 0 {name=l52 lab=VSS}
T {narrower than MINB, sets the threshold near +21 mV} -60 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 260 0 0 {name=MINB W=2 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l53 lab=DRAIN_B}
C {lab_pin.sym} 180 260 0 0 {name=l54 lab=VBAT}
C {lab_pin.sym} 220 290 0 0 {name=l55 lab=TAIL}
C {lab_pin.sym} 220 260 0 0 {name=l56 lab=VSS}
T {area for 18 mV offset at 3 sigma} 240 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 260 0 0 {name=MLATNA W=0.84 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l57 lab=OUT_A}
C {lab_pin.sym} 480 260 0 0 {name=l58 lab=OUT_B}
C {lab_pin.sym} 520 290 0 0 {name=l59 lab=DRAIN_A}
C {lab_pin.sym} 520 260 0 0 {name=l60 lab=VSS}
T {regeneration within 2 ns at ss_cold} 540 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 260 0 0 {name=MLATNB W=0.84 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l61 lab=OUT_B}
C {lab_pin.sym} 780 260 0 0 {name=l62 lab=OUT_A}
C {lab_pin.sym} 820 290 0 0 {name=l63 lab=DRAIN_B}
C {lab_pin.sym} 820 260 0 0 {name=l64 lab=VSS}
T {matches MLATNA} 840 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 420 0 0 {name=MLATPA W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 390 0 0 {name=l65 lab=VBAT}
C {lab_pin.sym} -420 420 0 0 {name=l66 lab=OUT_B}
C {lab_pin.sym} -380 450 0 0 {name=l67 lab=OUT_A}
C {lab_pin.sym} -380 420 0 0 {name=l68 lab=VBAT}
T {minimum} -360 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 420 0 0 {name=MLATPB W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 390 0 0 {name=l69 lab=VBAT}
C {lab_pin.sym} -120 420 0 0 {name=l70 lab=OUT_A}
C {lab_pin.sym} -80 450 0 0 {name=l71 lab=OUT_B}
C {lab_pin.sym} -80 420 0 0 {name=l72 lab=VBAT}
T {matches MLATPA} -60 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 420 0 0 {name=MRSTA W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 390 0 0 {name=l73 lab=VBAT}
C {lab_pin.sym} 180 420 0 0 {name=l74 lab=CLOCK}
C {lab_pin.sym} 220 450 0 0 {name=l75 lab=OUT_A}
C {lab_pin.sym} 220 420 0 0 {name=l76 lab=VBAT}
T {resets OUT_A within the low half clock} 240 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 420 0 0 {name=MRSTB W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 390 0 0 {name=l77 lab=VBAT}
C {lab_pin.sym} 480 420 0 0 {name=l78 lab=CLOCK}
C {lab_pin.sym} 520 450 0 0 {name=l79 lab=OUT_B}
C {lab_pin.sym} 520 420 0 0 {name=l80 lab=VBAT}
T {matches MRSTA} 540 460 0 0 0.15 0.15 {}
T {output latch} -400 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 750 0 0 {name=SETP W=0.84 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 720 0 0 {name=l81 lab=VBAT}
C {lab_pin.sym} -420 750 0 0 {name=l82 lab=OUT_B}
C {lab_pin.sym} -380 780 0 0 {name=l83 lab=BELOW_BAT}
C {lab_pin.sym} -380 750 0 0 {name=l84 lab=VBAT}
T {sets below, overpowers HOLDN} -360 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 750 0 0 {name=CLRP W=0.84 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 720 0 0 {name=l85 lab=VBAT}
C {lab_pin.sym} -120 750 0 0 {name=l86 lab=OUT_A}
C {lab_pin.sym} -80 780 0 0 {name=l87 lab=BELOW_N}
C {lab_pin.sym} -80 750 0 0 {name=l88 lab=VBAT}
T {clears below, overpowers HOLDNN} -60 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 750 0 0 {name=HOLDP W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 720 0 0 {name=l89 lab=VBAT}
C {lab_pin.sym} 180 750 0 0 {name=l90 lab=BELOW_N}
C {lab_pin.sym} 220 780 0 0 {name=l91 lab=BELOW_BAT}
C {lab_pin.sym} 220 750 0 0 {name=l92 lab=VBAT}
T {keeper} 240 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 750 0 0 {name=HOLDN W=0.42 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 720 0 0 {name=l93 lab=BELOW_BAT}
C {lab_pin.sym} 480 750 0 0 {name=l94 lab=BELOW_N}
C {lab_pin.sym} 520 780 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 520 750 0 0 {name=l96 lab=VSS}
T {weak keeper, loses to SETP at every corner} 540 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 750 0 0 {name=HOLDNP W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l97 lab=VBAT}
C {lab_pin.sym} 780 750 0 0 {name=l98 lab=BELOW_BAT}
C {lab_pin.sym} 820 780 0 0 {name=l99 lab=BELOW_N}
C {lab_pin.sym} 820 750 0 0 {name=l100 lab=VBAT}
T {keeper} 840 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 910 0 0 {name=HOLDNN W=0.42 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 880 0 0 {name=l101 lab=BELOW_N}
C {lab_pin.sym} -420 910 0 0 {name=l102 lab=BELOW_BAT}
C {lab_pin.sym} -380 940 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} -380 910 0 0 {name=l104 lab=VSS}
T {weak keeper, loses to CLRP at every corner} -360 950 0 0 0.15 0.15 {}
T {estimated wire loads} -400 1130 0 0 0.3 0.3 {}
C {capa.sym} -400 1240 0 0 {name=CWCLK m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 1210 0 0 {name=l105 lab=CLK}
C {lab_pin.sym} -400 1270 0 0 {name=l106 lab=VSS}
T {pin to shifter} -360 1260 0 0 0.15 0.15 {}
C {capa.sym} -100 1240 0 0 {name=CWVSW m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 1210 0 0 {name=l107 lab=VSW}
C {lab_pin.sym} -100 1270 0 0 {name=l108 lab=VSS}
T {pin to MINA} -60 1260 0 0 0.15 0.15 {}
C {capa.sym} 200 1240 0 0 {name=CWCLKB m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1210 0 0 {name=l109 lab=CLKB_LOW}
C {lab_pin.sym} 200 1270 0 0 {name=l110 lab=VSS}
T {local} 240 1260 0 0 0.15 0.15 {}
C {capa.sym} 500 1240 0 0 {name=CWCLKD m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 1210 0 0 {name=l111 lab=CLK_D}
C {lab_pin.sym} 500 1270 0 0 {name=l112 lab=VSS}
T {local} 540 1260 0 0 0.15 0.15 {}
C {capa.sym} 800 1240 0 0 {name=CWSHIFT m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1210 0 0 {name=l113 lab=SHIFT_A}
C {lab_pin.sym} 800 1270 0 0 {name=l114 lab=VSS}
T {cross pair} 840 1260 0 0 0.15 0.15 {}
C {capa.sym} -400 1400 0 0 {name=CWCLOCK m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 1370 0 0 {name=l115 lab=CLOCK}
C {lab_pin.sym} -400 1430 0 0 {name=l116 lab=VSS}
T {spans shifter and core} -360 1420 0 0 0.15 0.15 {}
C {capa.sym} -100 1400 0 0 {name=CWABS m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 1370 0 0 {name=l117 lab=ABSENT}
C {lab_pin.sym} -100 1430 0 0 {name=l118 lab=VSS}
T {local} -60 1420 0 0 0.15 0.15 {}
C {capa.sym} 200 1400 0 0 {name=CWTAIL m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1370 0 0 {name=l119 lab=TAIL}
C {lab_pin.sym} 200 1430 0 0 {name=l120 lab=VSS}
T {shared diffusion} 240 1420 0 0 0.15 0.15 {}
C {capa.sym} 500 1400 0 0 {name=CWDRA m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 1370 0 0 {name=l121 lab=DRAIN_A}
C {lab_pin.sym} 500 1430 0 0 {name=l122 lab=VSS}
T {shared diffusion} 540 1420 0 0 0.15 0.15 {}
C {capa.sym} 800 1400 0 0 {name=CWDRB m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1370 0 0 {name=l123 lab=DRAIN_B}
C {lab_pin.sym} 800 1430 0 0 {name=l124 lab=VSS}
T {matches DRAIN_A} 840 1420 0 0 0.15 0.15 {}
C {capa.sym} -400 1560 0 0 {name=CWOUTA m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 1530 0 0 {name=l125 lab=OUT_A}
C {lab_pin.sym} -400 1590 0 0 {name=l126 lab=VSS}
T {latch to output stage} -360 1580 0 0 0.15 0.15 {}
C {capa.sym} -100 1560 0 0 {name=CWOUTB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 1530 0 0 {name=l127 lab=OUT_B}
C {lab_pin.sym} -100 1590 0 0 {name=l128 lab=VSS}
T {matches OUT_A} -60 1580 0 0 0.15 0.15 {}
C {capa.sym} 200 1560 0 0 {name=CWBELN m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1530 0 0 {name=l129 lab=BELOW_N}
C {lab_pin.sym} 200 1590 0 0 {name=l130 lab=VSS}
T {local} 240 1580 0 0 0.15 0.15 {}
C {capa.sym} 500 1560 0 0 {name=CWBEL m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 1530 0 0 {name=l131 lab=BELOW_BAT}
C {lab_pin.sym} 500 1590 0 0 {name=l132 lab=VSS}
T {to the pin} 540 1580 0 0 0.15 0.15 {}
