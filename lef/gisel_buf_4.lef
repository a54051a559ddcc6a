# written by gisel build (make views); edit the cell plans in gisel/, not this file
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gisel_buf_4
  CLASS CORE ;
  FOREIGN gisel_buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 4.070 ;
  SYMMETRY X Y R90 ;
  SITE gisel_site ;
  PIN A
    ANTENNAGATEAREA 1.125000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.470 0.805 3.600 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.760 0.240 ;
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
        RECT 0.000 3.830 5.760 4.310 ;
    END
  END VPWR
  PIN X
    ANTENNADIFFAREA 2.070000 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.780 2.725 1.760 ;
        RECT 4.475 0.780 4.645 3.675 ;
        RECT 2.555 1.760 4.475 1.930 ;
        RECT 2.555 1.930 2.725 3.675 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.760 0.085 ;
      RECT 0.245 0.085 0.415 1.450 ;
      RECT 1.685 0.085 1.855 1.450 ;
      RECT 3.515 0.085 3.685 1.450 ;
      RECT 5.345 0.085 5.515 1.450 ;
      RECT 1.025 0.780 1.195 1.760 ;
      RECT 2.075 1.680 2.245 2.010 ;
      RECT 1.025 1.760 2.075 1.930 ;
      RECT 1.025 1.930 1.195 3.675 ;
      RECT 0.245 2.325 0.415 3.985 ;
      RECT 1.685 2.325 1.855 3.985 ;
      RECT 3.515 2.325 3.685 3.985 ;
      RECT 5.345 2.325 5.515 3.985 ;
      RECT 0.000 3.985 5.760 4.155 ;
  END
END gisel_buf_4

END LIBRARY
