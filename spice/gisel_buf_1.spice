* written by gisel build (make views); edit the cell plans in gisel/, not this file

.subckt gisel_buf_1 A VGND VNB VPB VPWR X
XMNI0 AN A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMPI0 AN A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMNO0 X AN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO0 X AN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends gisel_buf_1
