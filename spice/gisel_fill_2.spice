* written by gisel build (make views); edit the cell plans in gisel/, not this file

.subckt gisel_fill_2 VGND VNB VPB VPWR
.ends gisel_fill_2
