* written by gisel build (make views); edit the cell plans in gisel/, not this file

.subckt gisel_carry2_1 A1 B1 A0 B0 CI A1_N B1_N A0_N B0_N CI_N CLK EN VGND VNB VPB VPWR CO CO_N
XMT00 XP CI T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMT10 XP B0 T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMT20 XP A0 T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMT30 XP B1 T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMT40 XP B1 T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMT50 XP A1 T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMT60 XP A1 T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUT00 T EN FT0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMFT00 FT0 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUT10 T EN FT1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMFT10 FT1 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUT20 T EN FT2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMFT20 FT2 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUT30 T EN FT3 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMFT30 FT3 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUT40 T EN FT4 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMFT40 FT4 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUT50 T EN FT5 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMFT50 FT5 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUT60 T EN FT6 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMFT60 FT6 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUT70 T EN FT7 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMFT70 FT7 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQN0 QN Q XP VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQN1 QN Q XP VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQN2 QN Q XP VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQN3 QN Q XP VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPQN0 QN Q VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMRQN0 QN CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMRXP0 XP CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMNQNB0 QNB QN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPQNB0 QNB QN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMPQNB1 QNB QN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMPQNB2 QNB QN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMNCO_N0 CO_N QNB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCO_N1 CO_N QNB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCO_N2 CO_N QNB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCO_N3 CO_N QNB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPCO_N0 CO_N QNB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMC00 XN CI_N T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMC10 XN B0_N T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMC20 XN A0_N T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMC30 XN B1_N T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMC40 XN B1_N T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMC50 XN A1_N T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMC60 XN A1_N T VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUC00 T EN FC0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMFC00 FC0 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUC10 T EN FC1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMFC10 FC1 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUC20 T EN FC2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMFC20 FC2 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUC30 T EN FC3 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMFC30 FC3 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUC40 T EN FC4 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMFC40 FC4 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUC50 T EN FC5 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMFC50 FC5 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUC60 T EN FC6 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMFC60 FC6 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUC70 T EN FC7 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMFC70 FC7 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQ0 Q QN XN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQ1 Q QN XN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQ2 Q QN XN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQ3 Q QN XN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPQ0 Q QN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMRQ0 Q CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMRXN0 XN CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMNQB0 QB Q VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPQB0 QB Q VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMPQB1 QB Q VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMPQB2 QB Q VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMNCO0 CO QB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCO1 CO QB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCO2 CO QB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCO3 CO QB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPCO0 CO QB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ends gisel_carry2_1
