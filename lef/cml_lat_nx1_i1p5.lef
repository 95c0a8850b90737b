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
        RECT 7.580 6.985 7.780 7.705 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.220 6.985 16.420 7.705 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.220 20.660 16.420 22.405 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.700 14.545 16.900 15.265 ;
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
        RECT 7.575 7.480 8.425 7.640 ;
        RECT 15.675 7.480 16.425 7.640 ;
        RECT 1.815 12.940 2.625 13.100 ;
        RECT 9.875 15.040 10.665 15.200 ;
        RECT 3.400 5.800 3.690 7.640 ;
        RECT 3.400 12.940 9.180 14.780 ;
        RECT 14.920 10.840 20.695 12.680 ;
        RECT 5.135 5.380 14.895 7.220 ;
        RECT 3.205 10.840 5.425 12.680 ;
        RECT 12.815 14.620 14.225 14.780 ;
        RECT 8.495 20.500 20.895 22.340 ;
        RECT 13.295 15.040 21.765 15.200 ;
        RECT 3.195 18.400 15.095 20.240 ;
        RECT 2.425 17.940 4.275 18.180 ;
        RECT 2.375 15.670 4.325 15.910 ;
        RECT 3.000 16.145 3.700 17.700 ;
        RECT 2.590 17.955 4.110 18.165 ;
        RECT 2.375 15.645 2.585 15.935 ;
        RECT 8.225 17.940 10.075 18.180 ;
        RECT 8.175 15.670 10.125 15.910 ;
        RECT 8.800 16.145 9.500 17.700 ;
        RECT 8.390 17.955 9.910 18.165 ;
        RECT 9.915 15.645 10.125 15.935 ;
        RECT 14.025 17.940 15.875 18.180 ;
        RECT 13.975 15.670 15.925 15.910 ;
        RECT 14.600 16.145 15.300 17.700 ;
        RECT 14.190 17.955 15.710 18.165 ;
        RECT 13.975 15.645 14.185 15.935 ;
        RECT 19.825 17.940 21.675 18.180 ;
        RECT 19.775 15.670 21.725 15.910 ;
        RECT 20.400 16.145 21.100 17.700 ;
        RECT 19.990 17.955 21.510 18.165 ;
        RECT 21.515 15.645 21.725 15.935 ;
        RECT 8.225 10.180 10.075 10.420 ;
        RECT 8.175 7.910 10.125 8.150 ;
        RECT 8.800 8.385 9.500 9.940 ;
        RECT 8.390 10.195 9.910 10.405 ;
        RECT 8.175 7.885 8.385 8.175 ;
        RECT 14.025 10.180 15.875 10.420 ;
        RECT 13.975 7.910 15.925 8.150 ;
        RECT 14.600 8.385 15.300 9.940 ;
        RECT 14.190 10.195 15.710 10.405 ;
        RECT 15.715 7.885 15.925 8.175 ;
        RECT 2.425 10.180 4.275 10.420 ;
        RECT 2.375 7.910 4.325 8.150 ;
        RECT 3.000 8.385 3.700 9.940 ;
        RECT 2.590 10.195 4.110 10.405 ;
        RECT 2.375 7.885 2.585 8.175 ;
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
        RECT 13.975 14.555 14.185 14.845 ;
        RECT 14.960 11.000 15.170 12.520 ;
        RECT 20.645 20.660 20.855 22.180 ;
        RECT 21.515 14.975 21.725 15.265 ;
        RECT 20.445 11.000 20.655 12.520 ;
        RECT 8.175 7.415 8.385 7.705 ;
        RECT 9.240 5.540 9.450 7.060 ;
        RECT 15.715 7.415 15.925 7.705 ;
        RECT 14.645 5.540 14.855 7.060 ;
        RECT 3.245 11.000 3.455 12.520 ;
        RECT 3.440 5.960 3.650 7.480 ;
        RECT 5.175 5.540 5.385 7.060 ;
        RECT 5.175 11.000 5.385 12.520 ;
        RECT 12.855 14.555 13.065 14.845 ;
        RECT 12.855 20.660 13.065 22.180 ;
        RECT 13.335 14.975 13.545 15.265 ;
        RECT 13.335 18.560 13.545 20.080 ;
        RECT 7.575 7.415 7.785 7.705 ;
        RECT 16.215 7.415 16.425 7.705 ;
        RECT 1.815 12.875 2.025 13.165 ;
        RECT 10.455 14.975 10.665 15.265 ;
        RECT 16.215 20.660 16.425 22.180 ;
        RECT 16.695 14.975 16.905 15.265 ;
      LAYER Metal2 ;
        RECT 2.590 17.960 4.110 20.080 ;
        RECT 2.380 12.875 2.580 15.935 ;
        RECT 2.820 13.100 4.275 16.345 ;
        RECT 8.390 17.960 9.910 22.180 ;
        RECT 9.920 14.975 10.120 15.935 ;
        RECT 8.225 13.100 9.680 16.345 ;
        RECT 14.190 17.960 15.710 20.080 ;
        RECT 13.980 14.555 14.180 15.935 ;
        RECT 14.420 11.000 15.875 16.345 ;
        RECT 19.990 17.960 21.510 22.180 ;
        RECT 21.520 14.975 21.720 15.935 ;
        RECT 19.825 11.000 21.280 16.345 ;
        RECT 8.390 10.200 9.910 14.620 ;
        RECT 8.180 7.415 8.380 8.175 ;
        RECT 8.620 5.540 10.075 8.585 ;
        RECT 14.190 10.200 15.710 12.520 ;
        RECT 15.720 7.415 15.920 8.175 ;
        RECT 14.025 5.540 15.480 8.585 ;
        RECT 2.590 10.200 4.110 12.520 ;
        RECT 2.380 5.735 2.580 8.175 ;
        RECT 2.820 5.960 4.275 8.585 ;
        RECT 7.375 20.660 8.895 24.195 ;
        RECT 2.575 18.560 4.095 24.210 ;
        RECT 2.820 3.400 4.340 7.480 ;
        RECT 4.905 5.540 5.655 12.520 ;
        RECT 12.860 14.555 13.060 22.180 ;
        RECT 13.340 14.975 13.540 20.080 ;
        RECT 2.425 16.145 4.275 17.700 ;
        RECT 2.590 17.960 4.110 18.160 ;
        RECT 2.380 15.645 2.580 15.935 ;
        RECT 8.225 16.145 10.075 17.700 ;
        RECT 8.390 17.960 9.910 18.160 ;
        RECT 9.920 15.645 10.120 15.935 ;
        RECT 14.025 16.145 15.875 17.700 ;
        RECT 14.190 17.960 15.710 18.160 ;
        RECT 13.980 15.645 14.180 15.935 ;
        RECT 19.825 16.145 21.675 17.700 ;
        RECT 19.990 17.960 21.510 18.160 ;
        RECT 21.520 15.645 21.720 15.935 ;
        RECT 8.225 8.385 10.075 9.940 ;
        RECT 8.390 10.200 9.910 10.400 ;
        RECT 8.180 7.885 8.380 8.175 ;
        RECT 14.025 8.385 15.875 9.940 ;
        RECT 14.190 10.200 15.710 10.400 ;
        RECT 15.720 7.885 15.920 8.175 ;
        RECT 2.425 8.385 4.275 9.940 ;
        RECT 2.590 10.200 4.110 10.400 ;
        RECT 2.380 7.885 2.580 8.175 ;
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
        RECT 13.980 14.555 14.180 14.845 ;
        RECT 14.965 11.000 15.165 12.520 ;
        RECT 20.650 20.660 20.850 22.180 ;
        RECT 21.520 14.975 21.720 15.265 ;
        RECT 20.450 11.000 20.650 12.520 ;
        RECT 8.180 7.415 8.380 7.705 ;
        RECT 9.245 5.540 9.445 7.060 ;
        RECT 15.720 7.415 15.920 7.705 ;
        RECT 14.650 5.540 14.850 7.060 ;
        RECT 3.250 11.000 3.450 12.520 ;
        RECT 3.445 5.960 3.645 7.480 ;
        RECT 5.180 5.540 5.380 7.060 ;
        RECT 5.180 11.000 5.380 12.520 ;
        RECT 12.860 14.555 13.060 14.845 ;
        RECT 12.860 20.660 13.060 22.180 ;
        RECT 13.340 14.975 13.540 15.265 ;
        RECT 13.340 18.560 13.540 20.080 ;
      LAYER Metal3 ;
        RECT 2.380 5.735 2.580 6.025 ;
  END
END cml_lat_nx1_i1p5

END LIBRARY
