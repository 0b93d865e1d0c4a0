* junction_cells.spice : small hierarchy for the junction monitor tests
.subckt leaf A Y VBAT VSS BODY
XM1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XM2 Y A VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
XM3 Y A n1 BODY sky130_fd_pr__nfet_g5v0d10v5 L=0.5
+ W=1
XD1 BODY VBAT sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim=4
.ends
.subckt cliresa VBAT VSS IN OUT VC
x1 IN mid VBAT VSS VC leaf
x2 mid OUT VBAT VSS VC leaf
.ends
