* two devices and three wiring capacitors on node y, for the node capacitance estimate
.subckt energy_node a b vgnd vnb vpb vpwr y
X0 n0 a y vnb sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=1.2 as=0.5 ps=3.0 w=0.75 l=0.5
X1 vpwr a y vpb sky130_fd_pr__pfet_g5v0d10v5 ad=0.3 pd=2.0 as=1.0 ps=4.0 w=1.5 l=0.5
X2 vgnd b n0 vnb sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=1.2 as=0.2 ps=1.2 w=0.75 l=0.5
Cw0 a y 1e-16
Cw1 y vgnd 2e-16
Cw2 b n0 5e-16
.ends energy_node
