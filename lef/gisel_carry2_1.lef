# written by gisel build (make views); edit the cell plans in gisel/, not this file
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gisel_carry2_1
  CLASS CORE ;
  FOREIGN gisel_carry2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.920 BY 8.140 ;
  SYMMETRY X Y R90 ;
  SITE gisel_site_dbl ;
  PIN A1
    ANTENNAGATEAREA 0.750000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.635 1.780 12.805 3.260 ;
    END
  END A1
  PIN B1
    ANTENNAGATEAREA 0.750000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.075 1.780 14.245 3.260 ;
    END
  END B1
  PIN A0
    ANTENNAGATEAREA 0.375000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.515 1.780 15.685 3.260 ;
    END
  END A0
  PIN B0
    ANTENNAGATEAREA 0.375000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 16.475 1.780 16.645 3.260 ;
    END
  END B0
  PIN CI
    ANTENNAGATEAREA 0.375000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 16.955 1.780 17.125 3.260 ;
    END
  END CI
  PIN A1_N
    ANTENNAGATEAREA 0.750000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.635 4.880 12.805 6.360 ;
    END
  END A1_N
  PIN B1_N
    ANTENNAGATEAREA 0.750000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.075 4.880 14.245 6.360 ;
    END
  END B1_N
  PIN A0_N
    ANTENNAGATEAREA 0.375000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.515 4.880 15.685 6.360 ;
    END
  END A0_N
  PIN B0_N
    ANTENNAGATEAREA 0.375000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 16.475 4.880 16.645 6.360 ;
    END
  END B0_N
  PIN CI_N
    ANTENNAGATEAREA 0.375000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 16.955 4.880 17.125 6.360 ;
    END
  END CI_N
  PIN CLK
    ANTENNAGATEAREA 7.420000 ;
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 10.235 1.780 10.405 3.260 ;
    END
  END CLK
  PIN EN
    ANTENNAGATEAREA 6.000000 ;
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.555 1.780 2.725 3.260 ;
    END
  END EN
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 25.920 0.240 ;
        RECT 0.000 7.900 25.920 8.380 ;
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
        RECT 0.000 3.830 25.920 4.310 ;
    END
  END VPWR
  PIN CO
    ANTENNADIFFAREA 0.642600 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 24.420 5.135 24.805 7.360 ;
    END
  END CO
  PIN CO_N
    ANTENNADIFFAREA 0.642600 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 24.420 0.780 24.805 3.005 ;
    END
  END CO_N
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 25.920 0.085 ;
      RECT 1.680 0.085 1.850 1.450 ;
      RECT 4.660 0.085 4.830 1.450 ;
      RECT 7.640 0.085 7.810 1.450 ;
      RECT 10.620 0.085 10.790 1.450 ;
      RECT 22.050 0.085 22.220 1.450 ;
      RECT 23.640 0.085 23.810 1.450 ;
      RECT 25.200 0.085 25.370 1.450 ;
      RECT 0.190 0.440 0.360 1.450 ;
      RECT 3.170 0.440 3.340 1.450 ;
      RECT 6.150 0.440 6.320 1.450 ;
      RECT 9.130 0.440 9.300 1.450 ;
      RECT 12.110 0.440 12.280 1.450 ;
      RECT 13.670 0.440 13.840 1.450 ;
      RECT 15.230 0.440 15.400 1.450 ;
      RECT 16.790 0.440 16.960 1.450 ;
      RECT 12.890 0.780 13.060 1.450 ;
      RECT 14.450 0.780 14.620 1.450 ;
      RECT 16.010 0.780 16.180 1.450 ;
      RECT 17.570 0.780 17.740 2.625 ;
      RECT 18.350 0.780 18.520 2.120 ;
      RECT 19.130 0.780 19.300 1.450 ;
      RECT 19.910 0.780 20.080 3.255 ;
      RECT 20.690 0.780 20.860 1.450 ;
      RECT 21.240 0.780 21.410 3.005 ;
      RECT 22.860 0.780 23.030 1.450 ;
      RECT 0.580 1.580 0.750 2.120 ;
      RECT 1.290 1.580 1.460 2.520 ;
      RECT 2.780 1.580 2.950 1.780 ;
      RECT 4.270 1.580 4.440 2.520 ;
      RECT 5.760 1.580 5.930 2.120 ;
      RECT 7.250 1.580 7.420 2.520 ;
      RECT 8.740 1.580 8.910 2.120 ;
      RECT 10.230 1.580 10.235 2.520 ;
      RECT 10.235 1.580 10.400 1.780 ;
      RECT 11.720 1.580 11.890 2.120 ;
      RECT 12.500 1.580 12.670 1.780 ;
      RECT 14.060 1.580 14.075 2.120 ;
      RECT 14.075 1.580 14.230 1.780 ;
      RECT 15.620 1.580 15.790 1.780 ;
      RECT 16.400 1.580 16.570 1.780 ;
      RECT 17.180 1.580 17.350 1.780 ;
      RECT 20.300 1.580 20.470 2.120 ;
      RECT 21.630 1.580 21.800 2.890 ;
      RECT 24.030 1.580 24.200 2.120 ;
      RECT 2.725 1.780 2.950 2.120 ;
      RECT 12.500 1.780 12.635 2.120 ;
      RECT 15.685 1.780 15.790 2.120 ;
      RECT 16.400 1.780 16.475 2.120 ;
      RECT 17.125 1.780 17.350 2.120 ;
      RECT 22.800 1.865 22.970 3.005 ;
      RECT 20.690 2.245 20.860 3.985 ;
      RECT 18.740 2.295 18.910 3.985 ;
      RECT 22.020 2.335 22.190 3.985 ;
      RECT 23.610 2.335 23.780 5.805 ;
      RECT 10.235 3.260 10.405 3.630 ;
      RECT 17.960 3.405 18.130 3.735 ;
      RECT 19.520 3.405 19.690 3.735 ;
      RECT 0.000 3.985 23.610 4.155 ;
      RECT 23.780 3.985 25.920 4.155 ;
      RECT 18.740 4.155 18.910 5.845 ;
      RECT 20.690 4.155 20.860 5.895 ;
      RECT 22.020 4.155 22.190 5.805 ;
      RECT 17.960 4.405 18.130 4.735 ;
      RECT 19.520 4.405 19.690 4.735 ;
      RECT 10.235 4.510 10.405 5.620 ;
      RECT 2.555 4.880 2.725 6.020 ;
      RECT 19.910 4.885 20.080 7.360 ;
      RECT 21.240 5.135 21.410 7.360 ;
      RECT 22.800 5.135 22.970 6.275 ;
      RECT 21.630 5.250 21.800 6.560 ;
      RECT 17.570 5.515 17.740 7.360 ;
      RECT 1.290 5.620 1.460 6.560 ;
      RECT 4.270 5.620 4.440 6.560 ;
      RECT 7.250 5.620 7.420 6.560 ;
      RECT 10.230 5.620 10.405 6.360 ;
      RECT 0.580 6.020 0.750 6.560 ;
      RECT 2.555 6.020 2.780 6.360 ;
      RECT 2.780 6.020 2.950 6.560 ;
      RECT 5.760 6.020 5.930 6.560 ;
      RECT 8.740 6.020 8.910 6.560 ;
      RECT 11.720 6.020 11.890 6.560 ;
      RECT 12.500 6.020 12.635 6.360 ;
      RECT 14.060 6.020 14.075 6.560 ;
      RECT 15.685 6.020 15.790 6.360 ;
      RECT 16.400 6.020 16.475 6.360 ;
      RECT 17.125 6.020 17.350 6.360 ;
      RECT 18.350 6.020 18.520 7.360 ;
      RECT 20.300 6.020 20.470 6.560 ;
      RECT 24.030 6.020 24.200 6.560 ;
      RECT 10.230 6.360 10.400 6.560 ;
      RECT 12.500 6.360 12.670 6.560 ;
      RECT 14.075 6.360 14.230 6.560 ;
      RECT 15.620 6.360 15.790 6.560 ;
      RECT 16.400 6.360 16.570 6.560 ;
      RECT 17.180 6.360 17.350 6.560 ;
      RECT 0.190 6.690 0.360 7.700 ;
      RECT 1.680 6.690 1.850 8.055 ;
      RECT 3.170 6.690 3.340 7.700 ;
      RECT 4.660 6.690 4.830 8.055 ;
      RECT 6.150 6.690 6.320 7.700 ;
      RECT 7.640 6.690 7.810 8.055 ;
      RECT 9.130 6.690 9.300 7.700 ;
      RECT 10.620 6.690 10.790 8.055 ;
      RECT 12.110 6.690 12.280 7.700 ;
      RECT 12.890 6.690 13.060 7.360 ;
      RECT 13.670 6.690 13.840 7.700 ;
      RECT 14.450 6.690 14.620 7.360 ;
      RECT 15.230 6.690 15.400 7.700 ;
      RECT 16.010 6.690 16.180 7.360 ;
      RECT 16.790 6.690 16.960 7.700 ;
      RECT 19.130 6.690 19.300 7.360 ;
      RECT 20.690 6.690 20.860 7.360 ;
      RECT 22.050 6.690 22.220 8.055 ;
      RECT 22.860 6.690 23.030 7.360 ;
      RECT 23.640 6.690 23.810 8.055 ;
      RECT 25.200 6.690 25.370 8.055 ;
      RECT 0.000 8.055 25.920 8.225 ;
    LAYER met1 ;
      RECT 3.095 0.425 3.415 0.685 ;
      RECT 0.130 0.440 3.095 0.670 ;
      RECT 3.415 0.440 17.020 0.670 ;
      RECT 17.955 0.785 22.195 3.285 ;
      RECT 12.830 0.810 17.955 1.040 ;
      RECT 22.800 0.810 24.650 1.040 ;
      RECT 5.685 1.535 6.005 1.795 ;
      RECT 0.520 1.550 5.685 1.780 ;
      RECT 6.005 1.550 11.950 1.780 ;
      RECT 22.195 1.920 24.260 2.150 ;
      RECT 1.215 2.275 1.535 2.535 ;
      RECT 1.535 2.290 10.460 2.520 ;
      RECT 10.175 3.400 21.310 3.630 ;
      RECT 10.175 4.510 21.310 4.740 ;
      RECT 17.955 4.855 22.195 7.355 ;
      RECT 1.215 5.605 1.535 5.865 ;
      RECT 1.535 5.620 10.460 5.850 ;
      RECT 22.195 5.990 24.260 6.220 ;
      RECT 5.685 6.345 6.005 6.605 ;
      RECT 0.520 6.360 5.685 6.590 ;
      RECT 6.005 6.360 11.950 6.590 ;
      RECT 12.830 7.100 17.955 7.330 ;
      RECT 22.800 7.100 24.650 7.330 ;
      RECT 3.095 7.455 3.415 7.715 ;
      RECT 0.130 7.470 3.095 7.700 ;
      RECT 3.415 7.470 17.020 7.700 ;
    LAYER met2 ;
      RECT 3.095 0.395 3.415 7.745 ;
      RECT 17.955 0.785 22.195 7.355 ;
      RECT 5.685 1.505 6.005 6.635 ;
      RECT 1.215 2.245 1.535 5.895 ;
  END
END gisel_carry2_1

END LIBRARY
