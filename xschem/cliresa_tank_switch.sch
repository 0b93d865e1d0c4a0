v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cliresa_tank_switch.sch: tank switch SW1 with its VBAT driver} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -620 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -200 -620 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -620 0 0 {name=p3 lab=VSW}
C {iopin.sym} 200 -620 0 0 {name=p4 lab=VC}
C {ipin.sym} 400 -620 0 0 {name=p5 lab=SW1_OFF_BAT}
T {switch in its own isolated p-well} -400 -510 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -400 0 0 {name=MSW1 W=150 L=0.5 nf=10 mult=1 ad=21.75 as=26.1 pd=152.9 ps=183.48 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -430 0 0 {name=l1 lab=VSW}
C {lab_pin.sym} -420 -400 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} -380 -370 0 0 {name=l3 lab=VC}
C {lab_pin.sym} -380 -400 0 0 {name=l4 lab=VC}
T {150 um in 10 fingers: 20 ohm at 2.7 V drive} -360 -380 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} -140 -400 0 0 {name=DWELL model=model__parasitic__diode_pw2dn area=440 perim=84 spiceprefix=X}
C {lab_pin.sym} -140 -370 0 0 {name=l5 lab=VC}
C {lab_pin.sym} -140 -430 0 0 {name=l6 lab=VBAT}
T {p-well of MSW1 to deep n-well} -100 -380 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 120 -400 0 0 {name=DDEEP model=model__parasitic__diode_ps2dn area=730 perim=108 spiceprefix=X}
C {lab_pin.sym} 120 -370 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -430 0 0 {name=l8 lab=VBAT}
T {substrate to deep n-well} 160 -380 0 0 0 0.2 0.2 {}
T {tapered driver} -400 -310 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -200 0 0 {name=DRV1P W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -170 0 0 {name=l9 lab=DRIVE1}
C {lab_pin.sym} -420 -200 0 0 {name=l10 lab=SW1_OFF_BAT}
C {lab_pin.sym} -380 -230 0 0 {name=l11 lab=VBAT}
C {lab_pin.sym} -380 -200 0 0 {name=l12 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 -200 0 0 {name=DRV1N W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 -230 0 0 {name=l13 lab=DRIVE1}
C {lab_pin.sym} -160 -200 0 0 {name=l14 lab=SW1_OFF_BAT}
C {lab_pin.sym} -120 -170 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -120 -200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -200 0 0 {name=DRV2P W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 -170 0 0 {name=l17 lab=DRIVE2}
C {lab_pin.sym} 100 -200 0 0 {name=l18 lab=DRIVE1}
C {lab_pin.sym} 140 -230 0 0 {name=l19 lab=VBAT}
C {lab_pin.sym} 140 -200 0 0 {name=l20 lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -200 0 0 {name=DRV2N W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l21 lab=DRIVE2}
C {lab_pin.sym} 360 -200 0 0 {name=l22 lab=DRIVE1}
C {lab_pin.sym} 400 -170 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 400 -200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -200 0 0 {name=DRV3P W=6 L=0.5 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -170 0 0 {name=l25 lab=GATE}
C {lab_pin.sym} 620 -200 0 0 {name=l26 lab=DRIVE2}
C {lab_pin.sym} 660 -230 0 0 {name=l27 lab=VBAT}
C {lab_pin.sym} 660 -200 0 0 {name=l28 lab=VBAT}
T {slow fall keeps the opening of SW1 near 3 ns} 680 -180 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -40 0 0 {name=DRV3N W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -70 0 0 {name=l29 lab=GATE}
C {lab_pin.sym} -420 -40 0 0 {name=l30 lab=DRIVE2}
C {lab_pin.sym} -380 -10 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -380 -40 0 0 {name=l32 lab=VSS}
C {capa.sym} -140 -40 0 0 {name=CWIRE m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -140 -70 0 0 {name=l33 lab=GATE}
C {lab_pin.sym} -140 -10 0 0 {name=l34 lab=VSS}
T {estimated wire load of the gate} -100 -20 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -40 0 0 {name=CDRV1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l35 lab=DRIVE1}
C {lab_pin.sym} 120 -10 0 0 {name=l36 lab=VSS}
T {slows DRIVE1, which a fast SW1_OFF_BAT edge otherwise kicks past VBAT} 160 -20 0 0 0 0.2 0.2 {}
