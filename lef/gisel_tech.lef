# written by gisel build (make views); edit the cell plans in gisel/, not this file
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

SITE gisel_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.07 ;
END gisel_site

SITE gisel_site_dbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 8.14 ;
END gisel_site_dbl

LAYER nwell
  TYPE MASTERSLICE ;
END nwell

LAYER pwell
  TYPE MASTERSLICE ;
END pwell

LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
  OFFSET 0.24 ;
  WIDTH 0.17 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 0.17 ;
  AREA 0.0561 ;
  THICKNESS 0.1 ;
  RESISTANCE RPERSQ 12.8 ;
  CAPACITANCE CPERSQDIST 36.9866E-6 ;
  EDGECAPACITANCE 40.697E-6 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNASIDEAREARATIO 75 ; # ar.li.1
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 75 ) ( 0.0125 75 ) ( 0.0225 85.125 ) ( 22.5 10200 ) ) ; # ar.li.1
END li1

LAYER mcon
  TYPE CUT ;
  WIDTH 0.17 ;
  SPACING 0.19 ;
  ENCLOSURE BELOW 0 0 ;
  ENCLOSURE ABOVE 0.03 0.06 ;
  RESISTANCE 9.3 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNAAREARATIO 3 ; # ar.mcon.1
  ANTENNADIFFAREARATIO PWL ( ( 0 3 ) ( 0.0125 3 ) ( 0.0225 3.405 ) ( 22.5 408 ) ) ; # ar.mcon.1
END mcon

LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.37 ;
  OFFSET 0.185 ;
  WIDTH 0.14 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 0.14
    WIDTH 3 0.28 ;
  AREA 0.083 ;
  THICKNESS 0.35 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 25.7784E-6 ;
  EDGECAPACITANCE 40.567E-6 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNASIDEAREARATIO 400 ; # ar.met1.1
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ( 0.0225 2609 ) ( 22.5 11600 ) ) ; # ar.met1.1
END met1

LAYER via
  TYPE CUT ;
  WIDTH 0.15 ;
  SPACING 0.17 ;
  ENCLOSURE BELOW 0.055 0.085 ;
  ENCLOSURE ABOVE 0.055 0.085 ;
  RESISTANCE 4.5 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNAAREARATIO 6 ; # ar.via.1
  ANTENNADIFFAREARATIO PWL ( ( 0 6 ) ( 0.0125 6 ) ( 0.0225 6.81 ) ( 22.5 816 ) ) ; # ar.via.1
END via

LAYER met2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
  OFFSET 0.24 ;
  WIDTH 0.14 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 0.14
    WIDTH 3 0.28 ;
  AREA 0.0676 ;
  THICKNESS 0.35 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 16.9423E-6 ;
  EDGECAPACITANCE 37.759E-6 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNASIDEAREARATIO 400 ; # ar.met2.1
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ( 0.0225 2609 ) ( 22.5 11600 ) ) ; # ar.met2.1
END met2

LAYER via2
  TYPE CUT ;
  WIDTH 0.2 ;
  SPACING 0.2 ;
  ENCLOSURE BELOW 0.04 0.085 ;
  ENCLOSURE ABOVE 0.065 0.065 ;
  RESISTANCE 3.41 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNAAREARATIO 6 ; # ar.via2.1
  ANTENNADIFFAREARATIO PWL ( ( 0 6 ) ( 0.0125 6 ) ( 0.0225 6.81 ) ( 22.5 816 ) ) ; # ar.via2.1
END via2

LAYER met3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.74 ;
  OFFSET 0.37 ;
  WIDTH 0.3 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 0.3
    WIDTH 3 0.4 ;
  AREA 0.24 ;
  THICKNESS 0.8 ;
  RESISTANCE RPERSQ 0.047 ;
  CAPACITANCE CPERSQDIST 12.3729E-6 ;
  EDGECAPACITANCE 40.989E-6 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNASIDEAREARATIO 400 ; # ar.met3.1
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ( 0.0225 2609 ) ( 22.5 11600 ) ) ; # ar.met3.1
END met3

LAYER via3
  TYPE CUT ;
  WIDTH 0.2 ;
  SPACING 0.2 ;
  ENCLOSURE BELOW 0.06 0.09 ;
  ENCLOSURE ABOVE 0.065 0.065 ;
  RESISTANCE 3.41 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNAAREARATIO 6 ; # ar.via3.1
  ANTENNADIFFAREARATIO PWL ( ( 0 6 ) ( 0.0125 6 ) ( 0.0225 6.81 ) ( 22.5 816 ) ) ; # ar.via3.1
END via3

LAYER met4
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.96 ;
  OFFSET 0.48 ;
  WIDTH 0.3 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 0.3
    WIDTH 3 0.4 ;
  AREA 0.24 ;
  THICKNESS 0.8 ;
  RESISTANCE RPERSQ 0.047 ;
  CAPACITANCE CPERSQDIST 8.41537E-6 ;
  EDGECAPACITANCE 36.676E-6 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNASIDEAREARATIO 400 ; # ar.met4.1
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ( 0.0225 2609 ) ( 22.5 11600 ) ) ; # ar.met4.1
END met4

LAYER via4
  TYPE CUT ;
  WIDTH 0.8 ;
  SPACING 0.8 ;
  ENCLOSURE BELOW 0.19 0.19 ;
  ENCLOSURE ABOVE 0.31 0.31 ;
  RESISTANCE 0.38 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNAAREARATIO 6 ; # ar.via4.1
  ANTENNADIFFAREARATIO PWL ( ( 0 6 ) ( 0.0125 6 ) ( 0.0225 6.81 ) ( 22.5 816 ) ) ; # ar.via4.1
END via4

LAYER met5
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 3.33 ;
  OFFSET 1.665 ;
  WIDTH 1.6 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 1.6 ;
  AREA 4 ;
  THICKNESS 1.2 ;
  RESISTANCE RPERSQ 0.0285 ;
  CAPACITANCE CPERSQDIST 6.32063E-6 ;
  EDGECAPACITANCE 38.851E-6 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNASIDEAREARATIO 400 ; # ar.met5.1
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ( 0.0225 2609 ) ( 22.5 11600 ) ) ; # ar.met5.1
END met5

VIA L1M1 DEFAULT
  LAYER li1 ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER met1 ;
    RECT -0.145 -0.115 0.145 0.115 ;
END L1M1

VIARULE L1M1_GEN GENERATE
  LAYER li1 ;
    ENCLOSURE 0 0 ;
  LAYER met1 ;
    ENCLOSURE 0.06 0.03 ;
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
    SPACING 0.36 BY 0.36 ;
END L1M1_GEN

VIA M1M2 DEFAULT
  LAYER met1 ;
    RECT -0.16 -0.13 0.16 0.13 ;
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
  LAYER met2 ;
    RECT -0.13 -0.16 0.13 0.16 ;
END M1M2

VIARULE M1M2_GEN GENERATE
  LAYER met1 ;
    ENCLOSURE 0.085 0.055 ;
  LAYER met2 ;
    ENCLOSURE 0.055 0.085 ;
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
    SPACING 0.32 BY 0.32 ;
END M1M2_GEN

VIA M2M3 DEFAULT
  LAYER met2 ;
    RECT -0.14 -0.185 0.14 0.185 ;
  LAYER via2 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER met3 ;
    RECT -0.165 -0.165 0.165 0.165 ;
END M2M3

VIARULE M2M3_GEN GENERATE
  LAYER met2 ;
    ENCLOSURE 0.04 0.085 ;
  LAYER met3 ;
    ENCLOSURE 0.065 0.065 ;
  LAYER via2 ;
    RECT -0.1 -0.1 0.1 0.1 ;
    SPACING 0.4 BY 0.4 ;
END M2M3_GEN

VIA M3M4 DEFAULT
  LAYER met3 ;
    RECT -0.19 -0.16 0.19 0.16 ;
  LAYER via3 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER met4 ;
    RECT -0.165 -0.165 0.165 0.165 ;
END M3M4

VIARULE M3M4_GEN GENERATE
  LAYER met3 ;
    ENCLOSURE 0.09 0.06 ;
  LAYER met4 ;
    ENCLOSURE 0.065 0.065 ;
  LAYER via3 ;
    RECT -0.1 -0.1 0.1 0.1 ;
    SPACING 0.4 BY 0.4 ;
END M3M4_GEN

VIA M4M5 DEFAULT
  LAYER met4 ;
    RECT -0.59 -0.59 0.59 0.59 ;
  LAYER via4 ;
    RECT -0.4 -0.4 0.4 0.4 ;
  LAYER met5 ;
    RECT -0.71 -0.71 0.71 0.71 ;
END M4M5

VIARULE M4M5_GEN GENERATE
  LAYER met4 ;
    ENCLOSURE 0.19 0.19 ;
  LAYER met5 ;
    ENCLOSURE 0.31 0.31 ;
  LAYER via4 ;
    RECT -0.4 -0.4 0.4 0.4 ;
    SPACING 1.6 BY 1.6 ;
END M4M5_GEN

END LIBRARY
