* a device line cut short, which the node capacitance estimate must refuse
.subckt energy_node a b vgnd vnb vpb vpwr y
X0 n0 a y vnb sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=1.2
Cw0 a y 1e-16
.ends energy_node
