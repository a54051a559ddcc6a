* written by gisel build (make views); edit the cell plans in gisel/, not this file

.subckt gisel_nand2_2 A B VGND VNB VPB VPWR Y
XMNA00 Y A N0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB00 N0 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNA10 Y A N1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB10 N1 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPA0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPA1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB0 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB1 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends gisel_nand2_2
