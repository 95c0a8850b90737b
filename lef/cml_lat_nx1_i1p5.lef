# written by gleam-gen from the plan of cml_lat_nx1_i1p5
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_lat_nx1_i1p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_lat_nx1_i1p5 0 0 ;
  SIZE 25.440 BY 26.880 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.540 10.355 20.740 11.075 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 13.705 13.540 14.425 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 4.895 13.540 5.615 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 4.895 7.780 5.970 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.700 14.125 4.900 14.845 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 14.125 7.780 14.845 ;
    END
  END Q_N
  PIN VBT
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.780 25.440 5.980 ;
    END
  END VBT
  PIN GND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 25.880 25.440 26.880 ;
    END
  END GND
  PIN VEE
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 25.440 1.000 ;
    END
  END VEE
  OBS
      LAYER Metal1 ;
        RECT 0.200 4.100 25.240 4.600 ;
        RECT 0.200 22.140 25.240 22.640 ;
        RECT 0.200 0.000 0.700 22.640 ;
        RECT 24.740 0.000 25.240 22.640 ;
        RECT 1.535 25.580 3.495 26.380 ;
        RECT 4.355 25.580 6.315 26.380 ;
        RECT 13.335 4.960 14.225 5.120 ;
        RECT 7.575 4.960 8.425 5.120 ;
        RECT 19.735 10.420 20.745 10.580 ;
        RECT 13.335 14.200 14.225 14.360 ;
        RECT 3.400 5.380 3.690 7.220 ;
        RECT 14.920 11.260 21.090 13.100 ;
        RECT 3.400 12.520 9.410 14.360 ;
        RECT 6.575 5.380 15.290 7.220 ;
        RECT 3.205 10.420 6.865 12.260 ;
        RECT 2.335 14.620 6.865 14.780 ;
        RECT 2.370 20.080 15.095 21.920 ;
        RECT 7.055 14.620 8.425 14.780 ;
        RECT 3.205 17.980 20.895 19.820 ;
        RECT 19.825 17.320 21.675 17.560 ;
        RECT 19.775 15.050 21.725 15.290 ;
        RECT 20.400 15.525 21.100 17.080 ;
        RECT 19.990 17.335 21.510 17.545 ;
        RECT 19.775 15.025 19.985 15.315 ;
        RECT 14.025 17.320 15.875 17.560 ;
        RECT 13.975 15.050 15.925 15.290 ;
        RECT 14.600 15.525 15.300 17.080 ;
        RECT 14.190 17.335 15.710 17.545 ;
        RECT 13.975 15.025 14.185 15.315 ;
        RECT 2.425 17.320 4.275 17.560 ;
        RECT 2.375 15.050 4.325 15.290 ;
        RECT 3.000 15.525 3.700 17.080 ;
        RECT 2.590 17.335 4.110 17.545 ;
        RECT 2.375 15.025 2.585 15.315 ;
        RECT 8.225 17.320 10.075 17.560 ;
        RECT 8.175 15.050 10.125 15.290 ;
        RECT 8.800 15.525 9.500 17.080 ;
        RECT 8.390 17.335 9.910 17.545 ;
        RECT 8.175 15.025 8.385 15.315 ;
        RECT 14.025 9.900 15.875 10.140 ;
        RECT 13.975 7.630 15.925 7.870 ;
        RECT 14.600 8.105 15.300 9.660 ;
        RECT 14.190 9.915 15.710 10.125 ;
        RECT 13.975 7.605 14.185 7.895 ;
        RECT 8.225 9.900 10.075 10.140 ;
        RECT 8.175 7.630 10.125 7.870 ;
        RECT 8.800 8.105 9.500 9.660 ;
        RECT 8.390 9.915 9.910 10.125 ;
        RECT 8.175 7.605 8.385 7.895 ;
        RECT 2.425 9.900 4.275 10.140 ;
        RECT 2.375 7.630 4.325 7.870 ;
        RECT 3.000 8.105 3.700 9.660 ;
        RECT 2.590 9.915 4.110 10.125 ;
        RECT 2.375 7.605 2.585 7.895 ;
        RECT 1.535 23.745 3.495 24.045 ;
        RECT 1.535 25.580 3.495 25.880 ;
        RECT 1.755 23.790 3.275 24.000 ;
        RECT 4.355 23.745 6.315 24.045 ;
        RECT 4.355 25.580 6.315 25.880 ;
        RECT 4.575 23.790 6.095 24.000 ;
        RECT 2.600 3.110 4.560 3.410 ;
        RECT 2.820 3.155 4.340 3.365 ;
        RECT 20.645 18.140 20.855 19.660 ;
        RECT 19.775 10.355 19.985 10.645 ;
        RECT 20.840 11.420 21.050 12.940 ;
        RECT 14.845 20.240 15.055 21.760 ;
        RECT 13.975 14.135 14.185 14.425 ;
        RECT 14.960 11.420 15.170 12.940 ;
        RECT 3.245 18.140 3.455 19.660 ;
        RECT 2.375 14.555 2.585 14.845 ;
        RECT 3.440 12.680 3.650 14.200 ;
        RECT 9.045 20.240 9.255 21.760 ;
        RECT 8.175 14.555 8.385 14.845 ;
        RECT 9.160 12.680 9.370 14.200 ;
        RECT 13.975 4.895 14.185 5.185 ;
        RECT 15.040 5.540 15.250 7.060 ;
        RECT 8.175 4.895 8.385 5.185 ;
        RECT 9.240 5.540 9.450 7.060 ;
        RECT 3.245 10.580 3.455 12.100 ;
        RECT 3.440 5.540 3.650 7.060 ;
        RECT 2.410 20.240 2.620 21.760 ;
        RECT 5.230 18.140 5.440 19.660 ;
        RECT 6.615 5.540 6.825 7.060 ;
        RECT 6.615 10.580 6.825 12.100 ;
        RECT 6.615 14.555 6.825 14.845 ;
        RECT 6.615 20.240 6.825 21.760 ;
        RECT 7.095 14.555 7.305 14.845 ;
        RECT 7.095 18.140 7.305 19.660 ;
        RECT 20.535 10.355 20.745 10.645 ;
        RECT 13.335 14.135 13.545 14.425 ;
        RECT 13.335 4.895 13.545 5.185 ;
        RECT 7.575 4.895 7.785 5.185 ;
        RECT 4.695 14.555 4.905 14.845 ;
        RECT 7.575 14.555 7.785 14.845 ;
      LAYER Metal2 ;
        RECT 19.990 17.340 21.510 19.660 ;
        RECT 19.780 10.355 19.980 15.315 ;
        RECT 20.220 11.420 21.675 15.725 ;
        RECT 14.190 17.340 15.710 21.760 ;
        RECT 13.980 14.135 14.180 15.315 ;
        RECT 14.420 11.420 15.875 15.725 ;
        RECT 2.590 17.340 4.110 19.660 ;
        RECT 2.380 14.555 2.580 15.315 ;
        RECT 2.820 12.680 4.275 15.725 ;
        RECT 8.390 17.340 9.910 21.760 ;
        RECT 8.180 14.555 8.380 15.315 ;
        RECT 8.620 12.680 10.075 15.725 ;
        RECT 14.190 9.920 15.710 12.940 ;
        RECT 13.980 4.895 14.180 7.895 ;
        RECT 14.420 5.540 15.875 8.305 ;
        RECT 8.390 9.920 9.910 14.200 ;
        RECT 8.180 4.895 8.380 7.895 ;
        RECT 8.620 5.540 10.075 8.305 ;
        RECT 2.590 9.920 4.110 12.100 ;
        RECT 2.380 5.735 2.580 7.895 ;
        RECT 2.820 5.540 4.275 8.305 ;
        RECT 1.755 20.240 3.275 23.995 ;
        RECT 4.575 18.140 6.095 23.995 ;
        RECT 2.820 3.160 4.340 7.060 ;
        RECT 6.345 5.540 7.095 12.100 ;
        RECT 6.620 14.555 6.820 21.760 ;
        RECT 7.100 14.555 7.300 19.660 ;
        RECT 19.825 15.525 21.675 17.080 ;
        RECT 19.990 17.340 21.510 17.540 ;
        RECT 19.780 15.025 19.980 15.315 ;
        RECT 14.025 15.525 15.875 17.080 ;
        RECT 14.190 17.340 15.710 17.540 ;
        RECT 13.980 15.025 14.180 15.315 ;
        RECT 2.425 15.525 4.275 17.080 ;
        RECT 2.590 17.340 4.110 17.540 ;
        RECT 2.380 15.025 2.580 15.315 ;
        RECT 8.225 15.525 10.075 17.080 ;
        RECT 8.390 17.340 9.910 17.540 ;
        RECT 8.180 15.025 8.380 15.315 ;
        RECT 14.025 8.105 15.875 9.660 ;
        RECT 14.190 9.920 15.710 10.120 ;
        RECT 13.980 7.605 14.180 7.895 ;
        RECT 8.225 8.105 10.075 9.660 ;
        RECT 8.390 9.920 9.910 10.120 ;
        RECT 8.180 7.605 8.380 7.895 ;
        RECT 2.425 8.105 4.275 9.660 ;
        RECT 2.590 9.920 4.110 10.120 ;
        RECT 2.380 7.605 2.580 7.895 ;
        RECT 2.380 5.735 2.580 6.025 ;
        RECT 1.755 23.795 3.275 23.995 ;
        RECT 4.575 23.795 6.095 23.995 ;
        RECT 2.820 3.160 4.340 3.360 ;
        RECT 20.650 18.140 20.850 19.660 ;
        RECT 19.780 10.355 19.980 10.645 ;
        RECT 20.845 11.420 21.045 12.940 ;
        RECT 14.850 20.240 15.050 21.760 ;
        RECT 13.980 14.135 14.180 14.425 ;
        RECT 14.965 11.420 15.165 12.940 ;
        RECT 3.250 18.140 3.450 19.660 ;
        RECT 2.380 14.555 2.580 14.845 ;
        RECT 3.445 12.680 3.645 14.200 ;
        RECT 9.050 20.240 9.250 21.760 ;
        RECT 8.180 14.555 8.380 14.845 ;
        RECT 9.165 12.680 9.365 14.200 ;
        RECT 13.980 4.895 14.180 5.185 ;
        RECT 15.045 5.540 15.245 7.060 ;
        RECT 8.180 4.895 8.380 5.185 ;
        RECT 9.245 5.540 9.445 7.060 ;
        RECT 3.250 10.580 3.450 12.100 ;
        RECT 3.445 5.540 3.645 7.060 ;
        RECT 2.415 20.240 2.615 21.760 ;
        RECT 5.235 18.140 5.435 19.660 ;
        RECT 6.620 5.540 6.820 7.060 ;
        RECT 6.620 10.580 6.820 12.100 ;
        RECT 6.620 14.555 6.820 14.845 ;
        RECT 6.620 20.240 6.820 21.760 ;
        RECT 7.100 14.555 7.300 14.845 ;
        RECT 7.100 18.140 7.300 19.660 ;
      LAYER Metal3 ;
        RECT 2.380 5.735 2.580 6.025 ;
  END
END cml_lat_nx1_i1p5

END LIBRARY
