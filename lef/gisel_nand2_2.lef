# written by gisel build (make views); edit the cell plans in gisel/, not this file
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gisel_nand2_2
  CLASS CORE ;
  FOREIGN gisel_nand2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 4.070 ;
  SYMMETRY X Y R90 ;
  SITE gisel_site ;
  PIN A
    ANTENNAGATEAREA 3.000000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.470 1.765 3.600 ;
    END
  END A
  PIN B
    ANTENNAGATEAREA 3.000000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.470 0.805 3.600 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.160 0.240 ;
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
        RECT 0.000 3.830 8.160 4.310 ;
    END
  END VPWR
  PIN Y
    ANTENNADIFFAREA 2.175000 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.780 0.415 2.960 ;
        RECT 3.995 0.780 4.165 2.960 ;
        RECT 7.745 0.780 8.005 2.960 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 8.160 0.085 ;
      RECT 2.075 0.085 2.245 1.450 ;
      RECT 5.915 0.085 6.085 1.450 ;
      RECT 3.515 0.840 3.685 2.010 ;
      RECT 7.355 0.840 7.525 2.010 ;
      RECT 5.435 1.210 5.605 2.010 ;
      RECT 1.115 2.290 1.285 3.985 ;
      RECT 2.075 2.290 2.245 2.960 ;
      RECT 3.035 2.290 3.205 3.985 ;
      RECT 4.955 2.290 5.125 3.985 ;
      RECT 5.915 2.290 6.085 2.960 ;
      RECT 6.875 2.290 7.045 3.985 ;
      RECT 0.000 3.985 8.160 4.155 ;
    LAYER met1 ;
      RECT 0.575 0.810 7.585 1.040 ;
      RECT 1.535 1.180 5.665 1.410 ;
      RECT 0.185 2.660 7.975 2.890 ;
  END
END gisel_nand2_2

END LIBRARY
