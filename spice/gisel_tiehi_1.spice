* written by gisel build (make views); edit the cell plans in gisel/, not this file

.subckt gisel_tiehi_1 HI VGND VNB VPB VPWR
XMN0 LN HI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP0 HI LN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ends gisel_tiehi_1
