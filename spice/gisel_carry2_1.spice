* written by gisel build (make views); edit the cell plans in gisel/, not this file

.subckt gisel_carry2_1 A1 B1 A0 B0 CI A1_N B1_N A0_N B0_N CI_N CLK VGND VNB VPB VPWR CO CO_N
XMTAIL0 T CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMTAIL1 T CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMTAIL2 T CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMTAIL3 T CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMT00 XP CI T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMT10 XP B0 T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMT20 XP A0 T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMT30 XP B1 T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMT40 XP B1 T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMT50 XP A1 T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMT60 XP A1 T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMC00 XN CI_N T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMC10 XN B0_N T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMC20 XN A0_N T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMC30 XN B1_N T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMC40 XN B1_N T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMC50 XN A1_N T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMC60 XN A1_N T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQ0 Q QN XN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQ1 Q QN XN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQN0 QN Q XP VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQN1 QN Q XP VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPQ0 Q QN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMPQN0 QN Q VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMRQ0 Q CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMRQN0 QN CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMRXN0 XN CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMRXP0 XP CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMNQB0 QB Q VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMPQB0 QB Q VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNCO0 CO QB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCO1 CO QB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPCO0 CO QB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMNQNB0 QNB QN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMPQNB0 QNB QN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNCO_N0 CO_N QNB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCO_N1 CO_N QNB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPCO_N0 CO_N QNB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ends gisel_carry2_1
