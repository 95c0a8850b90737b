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
        RECT 1.820 12.445 2.020 13.165 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.460 14.545 10.660 15.265 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 5.315 7.780 6.865 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.220 6.145 16.420 6.865 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 12.760 13.540 13.585 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.220 13.705 16.420 14.425 ;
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
        RECT 0.000 25.380 25.440 26.880 ;
    END
  END GND
  PIN VEE
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 25.440 1.500 ;
    END
  END VEE
  OBS
      LAYER Metal1 ;
        RECT 0.200 4.340 25.240 4.840 ;
        RECT 0.200 22.755 25.240 23.255 ;
        RECT 0.200 0.000 0.700 23.255 ;
        RECT 24.740 0.000 25.240 23.255 ;
        RECT 7.575 5.380 8.425 5.540 ;
        RECT 15.675 6.640 16.425 6.800 ;
        RECT 1.815 12.940 2.625 13.100 ;
        RECT 9.875 15.040 10.665 15.200 ;
        RECT 3.400 5.380 3.690 7.220 ;
        RECT 3.400 12.940 9.180 14.780 ;
        RECT 14.920 11.260 20.695 13.100 ;
        RECT 6.575 5.800 14.895 7.640 ;
        RECT 3.205 10.840 6.865 12.680 ;
        RECT 12.815 13.360 14.225 13.520 ;
        RECT 8.495 20.500 20.895 22.340 ;
        RECT 13.295 14.200 21.765 14.360 ;
        RECT 3.195 18.400 15.095 20.240 ;
        RECT 2.425 17.740 4.275 17.980 ;
        RECT 2.375 15.470 4.325 15.710 ;
        RECT 3.000 15.945 3.700 17.500 ;
        RECT 2.590 17.755 4.110 17.965 ;
        RECT 2.375 15.445 2.585 15.735 ;
        RECT 8.225 17.740 10.075 17.980 ;
        RECT 8.175 15.470 10.125 15.710 ;
        RECT 8.800 15.945 9.500 17.500 ;
        RECT 8.390 17.755 9.910 17.965 ;
        RECT 9.915 15.445 10.125 15.735 ;
        RECT 14.025 17.740 15.875 17.980 ;
        RECT 13.975 15.470 15.925 15.710 ;
        RECT 14.600 15.945 15.300 17.500 ;
        RECT 14.190 17.755 15.710 17.965 ;
        RECT 13.975 15.445 14.185 15.735 ;
        RECT 19.825 17.740 21.675 17.980 ;
        RECT 19.775 15.470 21.725 15.710 ;
        RECT 20.400 15.945 21.100 17.500 ;
        RECT 19.990 17.755 21.510 17.965 ;
        RECT 21.515 15.445 21.725 15.735 ;
        RECT 8.225 10.320 10.075 10.560 ;
        RECT 8.175 8.050 10.125 8.290 ;
        RECT 8.800 8.525 9.500 10.080 ;
        RECT 8.390 10.335 9.910 10.545 ;
        RECT 8.175 8.025 8.385 8.315 ;
        RECT 14.025 10.320 15.875 10.560 ;
        RECT 13.975 8.050 15.925 8.290 ;
        RECT 14.600 8.525 15.300 10.080 ;
        RECT 14.190 10.335 15.710 10.545 ;
        RECT 15.715 8.025 15.925 8.315 ;
        RECT 2.425 10.320 4.275 10.560 ;
        RECT 2.375 8.050 4.325 8.290 ;
        RECT 3.000 8.525 3.700 10.080 ;
        RECT 2.590 10.335 4.110 10.545 ;
        RECT 2.375 8.025 2.585 8.315 ;
        RECT 7.155 23.945 9.115 24.245 ;
        RECT 7.375 23.990 8.895 24.200 ;
        RECT 2.355 23.960 4.315 24.260 ;
        RECT 2.575 24.005 4.095 24.215 ;
        RECT 2.600 3.350 4.560 3.650 ;
        RECT 2.820 3.395 4.340 3.605 ;
        RECT 3.235 18.560 3.445 20.080 ;
        RECT 2.375 12.875 2.585 13.165 ;
        RECT 3.440 13.100 3.650 14.620 ;
        RECT 8.535 20.660 8.745 22.180 ;
        RECT 9.915 14.975 10.125 15.265 ;
        RECT 8.930 13.100 9.140 14.620 ;
        RECT 14.845 18.560 15.055 20.080 ;
        RECT 13.975 13.295 14.185 13.585 ;
        RECT 14.960 11.420 15.170 12.940 ;
        RECT 20.645 20.660 20.855 22.180 ;
        RECT 21.515 14.135 21.725 14.425 ;
        RECT 20.445 11.420 20.655 12.940 ;
        RECT 8.175 5.315 8.385 5.605 ;
        RECT 9.240 5.960 9.450 7.480 ;
        RECT 15.715 6.575 15.925 6.865 ;
        RECT 14.645 5.960 14.855 7.480 ;
        RECT 3.245 11.000 3.455 12.520 ;
        RECT 3.440 5.540 3.650 7.060 ;
        RECT 6.615 5.960 6.825 7.480 ;
        RECT 6.615 11.000 6.825 12.520 ;
        RECT 12.855 13.295 13.065 13.585 ;
        RECT 12.855 20.660 13.065 22.180 ;
        RECT 13.335 14.135 13.545 14.425 ;
        RECT 13.335 18.560 13.545 20.080 ;
        RECT 7.575 5.315 7.785 5.605 ;
        RECT 16.215 6.575 16.425 6.865 ;
        RECT 1.815 12.875 2.025 13.165 ;
        RECT 10.455 14.975 10.665 15.265 ;
        RECT 13.335 13.295 13.545 13.585 ;
        RECT 16.215 14.135 16.425 14.425 ;
      LAYER Metal2 ;
        RECT 2.590 17.760 4.110 20.080 ;
        RECT 2.380 12.875 2.580 15.735 ;
        RECT 2.820 13.100 4.275 16.145 ;
        RECT 8.390 17.760 9.910 22.180 ;
        RECT 9.920 14.975 10.120 15.735 ;
        RECT 8.225 13.100 9.680 16.145 ;
        RECT 14.190 17.760 15.710 20.080 ;
        RECT 13.980 13.295 14.180 15.735 ;
        RECT 14.420 11.420 15.875 16.145 ;
        RECT 19.990 17.760 21.510 22.180 ;
        RECT 21.520 14.135 21.720 15.735 ;
        RECT 19.825 11.420 21.280 16.145 ;
        RECT 8.390 10.340 9.910 14.620 ;
        RECT 8.180 5.315 8.380 8.315 ;
        RECT 8.620 5.960 10.075 8.725 ;
        RECT 14.190 10.340 15.710 12.940 ;
        RECT 15.720 6.575 15.920 8.315 ;
        RECT 14.025 5.960 15.480 8.725 ;
        RECT 2.590 10.340 4.110 12.520 ;
        RECT 2.380 5.735 2.580 8.315 ;
        RECT 2.820 5.540 4.275 8.725 ;
        RECT 7.375 20.660 8.895 24.195 ;
        RECT 2.575 18.560 4.095 24.210 ;
        RECT 2.820 3.400 4.340 7.060 ;
        RECT 6.345 5.960 7.095 12.520 ;
        RECT 12.860 13.295 13.060 22.180 ;
        RECT 13.340 14.135 13.540 20.080 ;
        RECT 2.425 15.945 4.275 17.500 ;
        RECT 2.590 17.760 4.110 17.960 ;
        RECT 2.380 15.445 2.580 15.735 ;
        RECT 8.225 15.945 10.075 17.500 ;
        RECT 8.390 17.760 9.910 17.960 ;
        RECT 9.920 15.445 10.120 15.735 ;
        RECT 14.025 15.945 15.875 17.500 ;
        RECT 14.190 17.760 15.710 17.960 ;
        RECT 13.980 15.445 14.180 15.735 ;
        RECT 19.825 15.945 21.675 17.500 ;
        RECT 19.990 17.760 21.510 17.960 ;
        RECT 21.520 15.445 21.720 15.735 ;
        RECT 8.225 8.525 10.075 10.080 ;
        RECT 8.390 10.340 9.910 10.540 ;
        RECT 8.180 8.025 8.380 8.315 ;
        RECT 14.025 8.525 15.875 10.080 ;
        RECT 14.190 10.340 15.710 10.540 ;
        RECT 15.720 8.025 15.920 8.315 ;
        RECT 2.425 8.525 4.275 10.080 ;
        RECT 2.590 10.340 4.110 10.540 ;
        RECT 2.380 8.025 2.580 8.315 ;
        RECT 2.380 5.735 2.580 6.025 ;
        RECT 7.375 23.995 8.895 24.195 ;
        RECT 2.575 24.010 4.095 24.210 ;
        RECT 2.820 3.400 4.340 3.600 ;
        RECT 3.240 18.560 3.440 20.080 ;
        RECT 2.380 12.875 2.580 13.165 ;
        RECT 3.445 13.100 3.645 14.620 ;
        RECT 8.540 20.660 8.740 22.180 ;
        RECT 9.920 14.975 10.120 15.265 ;
        RECT 8.935 13.100 9.135 14.620 ;
        RECT 14.850 18.560 15.050 20.080 ;
        RECT 13.980 13.295 14.180 13.585 ;
        RECT 14.965 11.420 15.165 12.940 ;
        RECT 20.650 20.660 20.850 22.180 ;
        RECT 21.520 14.135 21.720 14.425 ;
        RECT 20.450 11.420 20.650 12.940 ;
        RECT 8.180 5.315 8.380 5.605 ;
        RECT 9.245 5.960 9.445 7.480 ;
        RECT 15.720 6.575 15.920 6.865 ;
        RECT 14.650 5.960 14.850 7.480 ;
        RECT 3.250 11.000 3.450 12.520 ;
        RECT 3.445 5.540 3.645 7.060 ;
        RECT 6.620 5.960 6.820 7.480 ;
        RECT 6.620 11.000 6.820 12.520 ;
        RECT 12.860 13.295 13.060 13.585 ;
        RECT 12.860 20.660 13.060 22.180 ;
        RECT 13.340 14.135 13.540 14.425 ;
        RECT 13.340 18.560 13.540 20.080 ;
      LAYER Metal3 ;
        RECT 2.380 5.735 2.580 6.025 ;
  END
END cml_lat_nx1_i1p5

END LIBRARY
