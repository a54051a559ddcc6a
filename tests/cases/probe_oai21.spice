* probe_oai21, a test cell for the side-state search: Y = !(A & (B | C))
.subckt probe_oai21 A B C VGND VNB VPB VPWR Y
XMNA Y A mid VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB mid B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNC mid C VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPA Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB Y B top VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPC top C VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends probe_oai21
