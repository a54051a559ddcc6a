# written by gisel build (make views); edit the cell plans in gisel/, not this file
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gisel_tielo_1
  CLASS CORE ;
  FOREIGN gisel_tielo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y R90 ;
  SITE gisel_site ;
  PIN LO
    ANTENNAGATEAREA 0.420000 ;
    ANTENNADIFFAREA 0.111300 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.025 0.470 1.285 1.380 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.155 3.985 0.325 4.155 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.245 0.085 0.415 1.115 ;
      RECT 0.635 1.550 0.805 1.800 ;
      RECT 0.805 1.630 1.285 1.800 ;
      RECT 0.635 1.800 0.805 1.880 ;
      RECT 1.025 1.800 1.285 3.005 ;
      RECT 0.245 2.335 0.415 3.985 ;
      RECT 0.635 2.690 0.805 3.575 ;
      RECT 0.000 3.985 1.440 4.155 ;
    LAYER met1 ;
      RECT 0.095 0.810 1.255 1.040 ;
      RECT 0.125 1.040 0.355 2.660 ;
      RECT 0.095 2.660 0.865 2.890 ;
  END
END gisel_tielo_1

END LIBRARY
