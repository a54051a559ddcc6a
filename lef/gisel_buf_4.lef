# written by gisel build (make views); edit the cell plans in gisel/, not this file
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gisel_buf_4
  CLASS CORE ;
  FOREIGN gisel_buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 4.070 ;
  SYMMETRY X Y R90 ;
  SITE gisel_site ;
  PIN A
    ANTENNAGATEAREA 1.125000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.580 0.805 2.120 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.800 0.240 ;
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
        RECT 0.000 3.830 4.800 4.310 ;
    END
  END VPWR
  PIN X
    ANTENNADIFFAREA 1.260000 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.780 2.245 1.760 ;
        RECT 3.515 0.780 3.715 3.675 ;
        RECT 1.985 1.760 3.515 1.930 ;
        RECT 1.985 1.930 2.245 3.675 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.800 0.085 ;
      RECT 1.115 0.085 1.285 1.450 ;
      RECT 2.765 0.085 2.935 1.450 ;
      RECT 4.325 0.085 4.495 1.450 ;
      RECT 0.245 0.780 0.415 3.675 ;
      RECT 1.595 1.210 1.765 2.010 ;
      RECT 1.115 2.325 1.285 3.985 ;
      RECT 2.765 2.325 2.935 3.985 ;
      RECT 4.325 2.325 4.495 3.985 ;
      RECT 0.000 3.985 4.800 4.155 ;
    LAYER met1 ;
      RECT 0.185 1.180 1.825 1.410 ;
  END
END gisel_buf_4

END LIBRARY
