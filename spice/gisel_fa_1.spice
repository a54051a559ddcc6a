* written by gisel build (make views); edit the cell plans in gisel/, not this file

.subckt gisel_fa_1 A B CI VGND VNB VPB VPWR COUT SUM
XMNCO0 COUT CON VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNGA0 NG A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNGB0 CON B NG VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCI0 CON CI NC VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCA0 NC A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCB0 NC B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNTA0 NT1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNTB0 NT2 B NT1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNTC0 SN CI NT2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNSN0 SN CON NS VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNSA0 NS A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNSB0 NS B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNSC0 NS CI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNSO0 SUM SN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPCO0 COUT CON VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPGA0 PG A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPGB0 CON B PG VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPCI0 CON CI PC VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPCA0 PC A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPCB0 PC B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPTA0 PT1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMPTB0 PT2 B PT1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMPTC0 SN CI PT2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMPSN0 SN CON PS VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMPSA0 PS A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMPSB0 PS B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMPSC0 PS CI VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMPSO0 SUM SN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends gisel_fa_1
