v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cliresa_level_up.sch : VDDL to VBAT shifter, high when VBAT rises first} -400 -600 0 0 0.4 0.4 {}
T {input inverter on VDDL} -260 -200 0 0 0.3 0.3 {}
T {latch} 0 -200 0 0 0.3 0.3 {}
T {VDDL sense} 400 -200 0 0 0.3 0.3 {}
T {output} 800 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -340 0 0 {name=p5 lab=OUT_BAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 100 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -20 0 0 {name=M2 W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {2/0.5 beats the latch PMOS at VDDL 1.62 V, VBAT 3.6 V} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=M5 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/1: weak latch pull-up} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -100 0 0 {name=M6 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=M7 W=0.42 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {long and narrow: its leakage must lose to M8} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=M8 W=8 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {off device, 8 um of leakage lifts absent without VDDL} 440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {forces OUT_BAT high without VDDL} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -100 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l1 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -220 100 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} -180 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -50 0 0 {name=l5 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -220 -20 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} -180 10 0 0 {name=l7 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -180 -20 0 0 {name=l8 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 70 0 0 {name=l9 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 130 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 70 0 0 {name=l13 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 180 100 0 0 {name=l14 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 220 130 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -130 0 0 {name=l17 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} -20 -100 0 0 {name=l18 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 20 -70 0 0 {name=l19 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 20 -100 0 0 {name=l20 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 220 -130 0 0 {name=l21 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 180 -100 0 0 {name=l22 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 220 -70 0 0 {name=l23 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 220 -100 0 0 {name=l24 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 420 70 0 0 {name=l33 sig_type=std_logic lab=absent}
C {lab_pin.sym} 380 100 0 0 {name=l34 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 420 130 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -130 0 0 {name=l37 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 380 -100 0 0 {name=l38 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 420 -70 0 0 {name=l39 sig_type=std_logic lab=absent}
C {lab_pin.sym} 420 -100 0 0 {name=l40 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 620 70 0 0 {name=l41 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 580 100 0 0 {name=l42 sig_type=std_logic lab=absent}
C {lab_pin.sym} 620 130 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 70 0 0 {name=l45 sig_type=std_logic lab=OUT_BAT}
C {lab_pin.sym} 780 100 0 0 {name=l46 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 820 130 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -130 0 0 {name=l49 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 780 -100 0 0 {name=l50 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 820 -70 0 0 {name=l51 sig_type=std_logic lab=OUT_BAT}
C {lab_pin.sym} 820 -100 0 0 {name=l52 sig_type=std_logic lab=VBAT}
T {estimated wire loads} 0 220 0 0 0.3 0.3 {}
C {capa.sym} 0 330 0 0 {name=CWIN m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 300 0 0 {name=l101 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 360 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {pin to inverter and M3} 30 350 0 0 0.15 0.15 {}
C {capa.sym} 200 330 0 0 {name=CWINB m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 300 0 0 {name=l103 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 200 360 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {local} 230 350 0 0 0.15 0.15 {}
C {capa.sym} 400 330 0 0 {name=CWLA m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 300 0 0 {name=l105 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 400 360 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {latch to output} 430 350 0 0 0.15 0.15 {}
C {capa.sym} 600 330 0 0 {name=CWLB m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 300 0 0 {name=l107 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 600 360 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {local} 630 350 0 0 0.15 0.15 {}
C {capa.sym} 800 330 0 0 {name=CWABS m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 300 0 0 {name=l109 sig_type=std_logic lab=absent}
C {lab_pin.sym} 800 360 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {local} 830 350 0 0 0.15 0.15 {}
C {capa.sym} 1000 330 0 0 {name=CWOUT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 300 0 0 {name=l111 sig_type=std_logic lab=OUT_BAT}
C {lab_pin.sym} 1000 360 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {to the pin} 1030 350 0 0 0.15 0.15 {}
T {1/0.5: drives the gate of M4 only} -160 150 0 0 0.2 0.2 {}
T {2/0.5: twice M1 for even edges} -160 -70 0 0 0.2 0.2 {}
T {matches M3} 240 150 0 0 0.2 0.2 {}
T {matches M5} 240 -150 0 0 0.2 0.2 {}
T {0.42/0.5: beats M5 once absent is high} 640 150 0 0 0.2 0.2 {}
T {output inverter, twice the PMOS for even edges} 840 50 0 0 0.2 0.2 {}
T {dummy switches, drain tied to source} 0 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=M12 W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {charge from in_b cancels the kick of M3 on latch_a} 40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 500 0 0 {name=M13 W=3 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {charge from IN cancels the kick of M4 on latch_b} 240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l201 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} -20 500 0 0 {name=l202 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 530 0 0 {name=l203 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 20 500 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 470 0 0 {name=l205 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 180 500 0 0 {name=l206 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 530 0 0 {name=l207 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 220 500 0 0 {name=l208 sig_type=std_logic lab=VSS}
