* written by gisel build (make views); edit the cell plans in gisel/, not this file

.subckt gisel_nand2_2 A B VGND VNB VPB VPWR Y
XMNB00 Y B N0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNA00 N0 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB10 Y B N1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNA10 N1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB20 Y B N2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNA20 N2 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB30 Y B N3 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNA30 N3 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPA0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMPA1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMPA2 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMPA3 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMPB0 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMPB1 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMPB2 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMPB3 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
.ends gisel_nand2_2
