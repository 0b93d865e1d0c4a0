v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cliresa_level_down.sch : VBAT to VDDL shifter, thick-oxide input} -400 -600 0 0 0.4 0.4 {}
T {input stage} -40 -200 0 0 0.3 0.3 {}
T {output} 400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDDL}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=IN_BAT}
C {opin.sym} -400 -380 0 0 {name=p4 lab=OUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M1 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {L 0.5: little channel charge to kick in_b} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=M2 W=0.84 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {thick-oxide gate takes IN_BAT up to 3.6 V} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {18 fF slows in_b, so OUT does not overshoot} 240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=M3 W=0.84 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=M4 W=1.68 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=IN_BAT}
C {lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -130 0 0 {name=l5 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=IN_BAT}
C {lab_pin.sym} 20 -70 0 0 {name=l7 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 -100 0 0 {name=l8 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 200 -30 0 0 {name=l9 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 200 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 70 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 100 0 0 {name=l12 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 420 130 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -130 0 0 {name=l15 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 380 -100 0 0 {name=l16 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 420 -70 0 0 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 -100 0 0 {name=l18 sig_type=std_logic lab=VDDL}
