# written by gisel build (make views); edit the cell plans in gisel/, not this file
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gisel_buf_2
  CLASS CORE ;
  FOREIGN gisel_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 4.070 ;
  SYMMETRY X Y R90 ;
  SITE gisel_site ;
  PIN A
    ANTENNAGATEAREA 0.630000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 3.060 0.805 3.600 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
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
        RECT 0.000 3.830 3.360 4.310 ;
    END
  END VPWR
  PIN X
    ANTENNADIFFAREA 1.035000 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.780 2.245 3.675 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.360 0.085 ;
      RECT 1.115 0.085 1.285 1.115 ;
      RECT 2.945 0.085 3.115 1.450 ;
      RECT 0.245 0.785 0.415 1.760 ;
      RECT 1.595 1.680 1.765 2.010 ;
      RECT 0.245 1.760 1.595 1.930 ;
      RECT 0.245 1.930 0.415 3.005 ;
      RECT 2.945 2.325 3.115 3.985 ;
      RECT 1.115 2.335 1.285 3.985 ;
      RECT 0.000 3.985 3.360 4.155 ;
  END
END gisel_buf_2

END LIBRARY
