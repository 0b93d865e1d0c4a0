v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cliresa_charge_switch.sch: charge switch SW2 with its VBAT driver} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -620 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -200 -620 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -620 0 0 {name=p3 lab=VSW}
C {ipin.sym} 200 -620 0 0 {name=p4 lab=SW2_ON_BAT}
T {switch} -400 -510 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -400 0 0 {name=MSW2 W=13 L=0.5 nf=2 mult=1 ad=1.885 as=3.77 pd=13.58 ps=27.16 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -370 0 0 {name=l1 lab=VSW}
C {lab_pin.sym} -420 -400 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} -380 -430 0 0 {name=l3 lab=VBAT}
C {lab_pin.sym} -380 -400 0 0 {name=l4 lab=VBAT}
T {600 ohm, so 180 uA drops about 0.1 V} -360 -380 0 0 0 0.2 0.2 {}
T {driver} -400 -310 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -200 0 0 {name=DRV1P W=1.5 L=0.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -170 0 0 {name=l5 lab=GATE}
C {lab_pin.sym} -420 -200 0 0 {name=l6 lab=SW2_ON_BAT}
C {lab_pin.sym} -380 -230 0 0 {name=l7 lab=VBAT}
C {lab_pin.sym} -380 -200 0 0 {name=l8 lab=VBAT}
T {wide pull-down for a fast turn-on} -360 -180 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 -200 0 0 {name=DRV1N W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 -230 0 0 {name=l9 lab=GATE}
C {lab_pin.sym} -160 -200 0 0 {name=l10 lab=SW2_ON_BAT}
C {lab_pin.sym} -120 -170 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -120 -200 0 0 {name=l12 lab=VSS}
C {capa.sym} 120 -200 0 0 {name=CWIRE m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 -230 0 0 {name=l13 lab=GATE}
C {lab_pin.sym} 120 -170 0 0 {name=l14 lab=VSS}
T {estimated wire load of the gate} 160 -180 0 0 0 0.2 0.2 {}
