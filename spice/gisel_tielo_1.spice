* written by gisel build (make views); edit the cell plans in gisel/, not this file

.subckt gisel_tielo_1 LO VGND VNB VPB VPWR
XMN0 LO HN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP0 HN LO VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ends gisel_tielo_1
