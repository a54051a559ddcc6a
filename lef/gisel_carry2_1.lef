# written by gisel build (make views); edit the cell plans in gisel/, not this file
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gisel_carry2_1
  CLASS CORE ;
  FOREIGN gisel_carry2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.440 BY 4.070 ;
  SYMMETRY X Y R90 ;
  SITE gisel_site ;
  PIN A1
    ANTENNAGATEAREA 0.750000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 21.755 1.780 21.925 3.260 ;
    END
  END A1
  PIN B1
    ANTENNAGATEAREA 0.750000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 20.795 1.780 20.965 3.260 ;
    END
  END B1
  PIN A0
    ANTENNAGATEAREA 0.375000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.835 1.780 20.005 3.260 ;
    END
  END A0
  PIN B0
    ANTENNAGATEAREA 0.375000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.355 1.780 19.525 3.260 ;
    END
  END B0
  PIN CI
    ANTENNAGATEAREA 0.375000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 18.395 1.780 18.565 3.260 ;
    END
  END CI
  PIN A1_N
    ANTENNAGATEAREA 0.750000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.780 3.685 3.260 ;
    END
  END A1_N
  PIN B1_N
    ANTENNAGATEAREA 0.750000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.475 1.780 4.645 3.260 ;
    END
  END B1_N
  PIN A0_N
    ANTENNAGATEAREA 0.375000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.435 1.780 5.605 3.260 ;
    END
  END A0_N
  PIN B0_N
    ANTENNAGATEAREA 0.375000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.915 1.780 6.085 3.260 ;
    END
  END B0_N
  PIN CI_N
    ANTENNAGATEAREA 0.375000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.875 1.780 7.045 3.260 ;
    END
  END CI_N
  PIN CLK
    ANTENNAGATEAREA 2.670000 ;
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.780 1.285 3.600 ;
        RECT 24.155 1.780 24.325 3.600 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 25.440 0.240 ;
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
        RECT 0.000 3.830 25.440 4.310 ;
    END
  END VPWR
  PIN CO
    ANTENNADIFFAREA 0.432600 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.630 0.780 8.965 3.260 ;
    END
  END CO
  PIN CO_N
    ANTENNADIFFAREA 0.432600 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 16.475 0.780 16.810 3.260 ;
    END
  END CO_N
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 25.440 0.085 ;
      RECT 1.060 0.085 1.230 1.450 ;
      RECT 7.850 0.085 8.020 1.450 ;
      RECT 9.410 0.085 9.580 1.450 ;
      RECT 15.860 0.085 16.030 1.450 ;
      RECT 17.420 0.085 17.590 1.450 ;
      RECT 24.210 0.085 24.380 1.450 ;
      RECT 0.280 0.470 0.450 1.450 ;
      RECT 1.840 0.470 2.010 1.450 ;
      RECT 3.400 0.470 3.570 1.450 ;
      RECT 4.960 0.470 5.130 1.450 ;
      RECT 6.520 0.470 6.690 1.450 ;
      RECT 18.750 0.470 18.920 1.450 ;
      RECT 20.310 0.470 20.480 1.450 ;
      RECT 21.870 0.470 22.040 1.450 ;
      RECT 23.430 0.470 23.600 1.450 ;
      RECT 24.990 0.470 25.160 1.450 ;
      RECT 2.620 0.780 2.790 2.625 ;
      RECT 4.180 0.780 4.350 1.450 ;
      RECT 5.740 0.780 5.910 1.450 ;
      RECT 7.300 0.780 7.470 1.450 ;
      RECT 10.800 0.780 10.970 1.450 ;
      RECT 11.580 0.780 11.750 2.960 ;
      RECT 12.360 0.780 12.530 1.450 ;
      RECT 12.910 0.780 13.080 1.450 ;
      RECT 13.690 0.780 13.860 2.960 ;
      RECT 14.470 0.780 14.640 1.450 ;
      RECT 17.970 0.780 18.140 1.450 ;
      RECT 19.530 0.780 19.700 1.450 ;
      RECT 21.090 0.780 21.260 1.450 ;
      RECT 22.650 0.780 22.820 2.625 ;
      RECT 10.250 0.785 10.420 3.675 ;
      RECT 15.020 0.785 15.190 3.675 ;
      RECT 1.450 1.580 1.620 2.120 ;
      RECT 3.010 1.580 3.180 2.120 ;
      RECT 4.570 1.580 4.740 1.780 ;
      RECT 5.350 1.580 5.520 1.780 ;
      RECT 6.130 1.580 6.300 1.780 ;
      RECT 6.910 1.580 7.045 1.780 ;
      RECT 7.045 1.580 7.080 2.120 ;
      RECT 8.240 1.580 8.410 2.520 ;
      RECT 9.860 1.580 10.030 2.120 ;
      RECT 11.190 1.580 11.360 2.120 ;
      RECT 11.970 1.580 12.140 2.120 ;
      RECT 13.300 1.580 13.470 2.120 ;
      RECT 14.080 1.580 14.250 2.120 ;
      RECT 15.410 1.580 15.580 2.120 ;
      RECT 17.030 1.580 17.200 2.520 ;
      RECT 18.360 1.580 18.395 2.120 ;
      RECT 18.395 1.580 18.530 1.780 ;
      RECT 19.140 1.580 19.310 1.780 ;
      RECT 19.920 1.580 20.090 1.780 ;
      RECT 20.700 1.580 20.870 1.780 ;
      RECT 22.260 1.580 22.430 2.120 ;
      RECT 23.820 1.580 23.990 2.120 ;
      RECT 1.285 1.780 1.450 2.120 ;
      RECT 3.180 1.780 3.515 2.120 ;
      RECT 4.645 1.780 4.740 2.120 ;
      RECT 5.350 1.780 5.435 2.120 ;
      RECT 6.085 1.780 6.300 2.120 ;
      RECT 19.140 1.780 19.355 2.120 ;
      RECT 20.005 1.780 20.090 2.120 ;
      RECT 20.700 1.780 20.795 2.120 ;
      RECT 21.925 1.780 22.260 2.120 ;
      RECT 23.990 1.780 24.155 2.120 ;
      RECT 10.800 2.290 10.970 3.985 ;
      RECT 12.360 2.290 12.530 3.985 ;
      RECT 12.910 2.290 13.080 3.985 ;
      RECT 14.470 2.290 14.640 3.985 ;
      RECT 1.840 2.295 2.010 3.985 ;
      RECT 23.430 2.295 23.600 3.985 ;
      RECT 9.470 2.325 9.640 3.985 ;
      RECT 15.800 2.325 15.970 3.985 ;
      RECT 7.850 2.335 8.020 3.985 ;
      RECT 17.420 2.335 17.590 3.985 ;
      RECT 2.230 2.825 2.400 3.600 ;
      RECT 23.040 2.825 23.210 3.600 ;
      RECT 11.970 3.155 12.140 3.600 ;
      RECT 13.300 3.155 13.470 3.600 ;
      RECT 0.000 3.985 25.440 4.155 ;
    LAYER met1 ;
      RECT 0.220 0.440 25.220 0.670 ;
      RECT 2.560 0.810 12.590 1.040 ;
      RECT 12.850 0.810 22.880 1.040 ;
      RECT 9.465 1.155 15.975 2.290 ;
      RECT 8.180 2.290 17.260 2.520 ;
      RECT 9.465 2.520 15.975 2.545 ;
      RECT 1.055 3.400 24.385 3.630 ;
    LAYER met2 ;
      RECT 9.465 0.000 15.975 4.070 ;
  END
END gisel_carry2_1

END LIBRARY
