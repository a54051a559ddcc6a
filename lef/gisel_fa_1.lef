# written by gisel build (make views); edit the cell plans in gisel/, not this file
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gisel_fa_1
  CLASS CORE ;
  FOREIGN gisel_fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.880 BY 4.070 ;
  SYMMETRY X Y R90 ;
  SITE gisel_site ;
  PIN A
    ANTENNAGATEAREA 3.510000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.470 1.765 3.600 ;
    END
  END A
  PIN B
    ANTENNAGATEAREA 3.510000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.470 2.725 3.600 ;
    END
  END B
  PIN CI
    ANTENNAGATEAREA 2.385000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 0.470 3.685 3.600 ;
    END
  END CI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 14.880 0.240 ;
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
        RECT 0.000 3.830 14.880 4.310 ;
    END
  END VPWR
  PIN COUT
    ANTENNADIFFAREA 0.596250 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.780 0.415 3.675 ;
    END
  END COUT
  PIN SUM
    ANTENNADIFFAREA 0.596250 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.465 0.780 14.725 3.675 ;
    END
  END SUM
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 14.880 0.085 ;
      RECT 1.115 0.085 1.285 1.450 ;
      RECT 4.955 0.085 5.125 1.450 ;
      RECT 10.235 0.085 10.405 1.115 ;
      RECT 12.155 0.085 12.325 1.115 ;
      RECT 13.685 0.085 13.855 1.450 ;
      RECT 7.835 0.470 8.005 2.010 ;
      RECT 12.635 0.470 12.805 2.010 ;
      RECT 3.035 0.780 3.205 3.675 ;
      RECT 3.995 0.780 4.165 1.450 ;
      RECT 5.825 0.780 5.995 1.450 ;
      RECT 6.485 0.785 6.655 1.380 ;
      RECT 7.355 0.785 7.525 3.005 ;
      RECT 11.195 0.785 11.365 1.380 ;
      RECT 13.025 0.785 13.195 1.380 ;
      RECT 0.635 1.580 0.805 2.010 ;
      RECT 6.875 1.580 7.045 2.010 ;
      RECT 4.475 1.680 4.645 2.120 ;
      RECT 5.435 1.680 5.605 3.230 ;
      RECT 8.795 1.680 8.965 3.230 ;
      RECT 9.755 1.680 9.925 2.120 ;
      RECT 10.715 1.680 10.885 2.120 ;
      RECT 11.675 1.680 11.845 3.230 ;
      RECT 14.075 1.680 14.245 2.490 ;
      RECT 1.115 2.325 1.285 3.985 ;
      RECT 3.995 2.325 4.165 3.675 ;
      RECT 4.955 2.325 5.125 3.985 ;
      RECT 5.825 2.325 5.995 3.675 ;
      RECT 13.685 2.325 13.855 3.985 ;
      RECT 6.485 2.335 6.655 3.600 ;
      RECT 10.235 2.335 10.405 3.985 ;
      RECT 11.195 2.335 11.365 3.600 ;
      RECT 12.155 2.335 12.325 3.985 ;
      RECT 13.025 2.335 13.195 3.600 ;
      RECT 0.000 3.985 14.880 4.155 ;
    LAYER met1 ;
      RECT 3.455 0.440 12.865 0.670 ;
      RECT 3.935 0.810 6.055 1.040 ;
      RECT 6.425 1.180 13.255 1.410 ;
      RECT 0.575 1.550 7.105 1.780 ;
      RECT 1.535 1.920 10.945 2.150 ;
      RECT 7.295 2.290 14.305 2.520 ;
      RECT 3.935 2.660 6.055 2.890 ;
      RECT 2.495 3.030 11.905 3.260 ;
      RECT 6.425 3.400 13.255 3.630 ;
  END
END gisel_fa_1

END LIBRARY
