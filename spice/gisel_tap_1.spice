* written by gisel build (make views); edit the cell plans in gisel/, not this file

.subckt gisel_tap_1 VGND VPWR
.ends gisel_tap_1
