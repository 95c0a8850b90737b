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
        RECT 19.100 13.285 19.300 14.005 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 11.605 13.540 12.325 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 6.155 13.540 6.940 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 6.145 7.780 6.865 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.660 13.705 5.860 14.425 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 13.705 7.780 14.425 ;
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
        RECT 0.200 3.820 25.240 4.320 ;
        RECT 0.200 21.840 25.240 22.340 ;
        RECT 0.200 0.000 0.700 22.340 ;
        RECT 24.740 0.000 25.240 22.340 ;
        RECT 1.535 25.080 3.495 26.130 ;
        RECT 4.355 25.080 6.315 26.130 ;
        RECT 13.335 6.640 14.225 6.800 ;
        RECT 7.575 6.640 8.425 6.800 ;
        RECT 19.095 13.780 20.025 13.940 ;
        RECT 13.335 12.100 14.225 12.260 ;
        RECT 3.400 4.960 3.690 6.800 ;
        RECT 14.920 10.000 21.090 11.840 ;
        RECT 3.400 12.100 9.410 13.940 ;
        RECT 6.575 4.540 15.290 6.380 ;
        RECT 3.205 10.000 6.865 11.840 ;
        RECT 2.335 14.200 6.865 14.360 ;
        RECT 2.370 19.660 15.095 21.500 ;
        RECT 7.055 14.200 8.425 14.360 ;
        RECT 3.205 17.560 20.895 19.400 ;
        RECT 19.825 17.100 21.675 17.340 ;
        RECT 19.775 14.830 21.725 15.070 ;
        RECT 20.400 15.305 21.100 16.860 ;
        RECT 19.990 17.115 21.510 17.325 ;
        RECT 19.775 14.805 19.985 15.095 ;
        RECT 14.025 17.100 15.875 17.340 ;
        RECT 13.975 14.830 15.925 15.070 ;
        RECT 14.600 15.305 15.300 16.860 ;
        RECT 14.190 17.115 15.710 17.325 ;
        RECT 13.975 14.805 14.185 15.095 ;
        RECT 2.425 17.100 4.275 17.340 ;
        RECT 2.375 14.830 4.325 15.070 ;
        RECT 3.000 15.305 3.700 16.860 ;
        RECT 2.590 17.115 4.110 17.325 ;
        RECT 2.375 14.805 2.585 15.095 ;
        RECT 8.225 17.100 10.075 17.340 ;
        RECT 8.175 14.830 10.125 15.070 ;
        RECT 8.800 15.305 9.500 16.860 ;
        RECT 8.390 17.115 9.910 17.325 ;
        RECT 8.175 14.805 8.385 15.095 ;
        RECT 14.025 9.540 15.875 9.780 ;
        RECT 13.975 7.270 15.925 7.510 ;
        RECT 14.600 7.745 15.300 9.300 ;
        RECT 14.190 9.555 15.710 9.765 ;
        RECT 13.975 7.245 14.185 7.535 ;
        RECT 8.225 9.540 10.075 9.780 ;
        RECT 8.175 7.270 10.125 7.510 ;
        RECT 8.800 7.745 9.500 9.300 ;
        RECT 8.390 9.555 9.910 9.765 ;
        RECT 8.175 7.245 8.385 7.535 ;
        RECT 2.425 9.540 4.275 9.780 ;
        RECT 2.375 7.270 4.325 7.510 ;
        RECT 3.000 7.745 3.700 9.300 ;
        RECT 2.590 9.555 4.110 9.765 ;
        RECT 2.375 7.245 2.585 7.535 ;
        RECT 1.535 23.245 3.495 23.545 ;
        RECT 1.535 25.080 3.495 25.380 ;
        RECT 1.755 23.290 3.275 23.500 ;
        RECT 4.355 23.245 6.315 23.545 ;
        RECT 4.355 25.080 6.315 25.380 ;
        RECT 4.575 23.290 6.095 23.500 ;
        RECT 2.600 2.830 4.560 3.130 ;
        RECT 2.820 2.875 4.340 3.085 ;
        RECT 20.645 17.720 20.855 19.240 ;
        RECT 19.775 13.715 19.985 14.005 ;
        RECT 20.840 10.160 21.050 11.680 ;
        RECT 14.845 19.820 15.055 21.340 ;
        RECT 13.975 12.035 14.185 12.325 ;
        RECT 14.960 10.160 15.170 11.680 ;
        RECT 3.245 17.720 3.455 19.240 ;
        RECT 2.375 14.135 2.585 14.425 ;
        RECT 3.440 12.260 3.650 13.780 ;
        RECT 9.045 19.820 9.255 21.340 ;
        RECT 8.175 14.135 8.385 14.425 ;
        RECT 9.160 12.260 9.370 13.780 ;
        RECT 13.975 6.575 14.185 6.865 ;
        RECT 15.040 4.700 15.250 6.220 ;
        RECT 8.175 6.575 8.385 6.865 ;
        RECT 9.240 4.700 9.450 6.220 ;
        RECT 3.245 10.160 3.455 11.680 ;
        RECT 3.440 5.120 3.650 6.640 ;
        RECT 2.410 19.820 2.620 21.340 ;
        RECT 5.230 17.720 5.440 19.240 ;
        RECT 6.615 4.700 6.825 6.220 ;
        RECT 6.615 10.160 6.825 11.680 ;
        RECT 6.615 14.135 6.825 14.425 ;
        RECT 6.615 19.820 6.825 21.340 ;
        RECT 7.095 14.135 7.305 14.425 ;
        RECT 7.095 17.720 7.305 19.240 ;
        RECT 19.095 13.715 19.305 14.005 ;
        RECT 13.335 12.035 13.545 12.325 ;
        RECT 13.335 6.575 13.545 6.865 ;
        RECT 7.575 6.575 7.785 6.865 ;
        RECT 5.655 14.135 5.865 14.425 ;
        RECT 7.575 14.135 7.785 14.425 ;
      LAYER Metal2 ;
        RECT 19.990 17.120 21.510 19.240 ;
        RECT 19.780 13.715 19.980 15.095 ;
        RECT 20.220 10.160 21.675 15.505 ;
        RECT 14.190 17.120 15.710 21.340 ;
        RECT 13.980 12.035 14.180 15.095 ;
        RECT 14.420 10.160 15.875 15.505 ;
        RECT 2.590 17.120 4.110 19.240 ;
        RECT 2.380 14.135 2.580 15.095 ;
        RECT 2.820 12.260 4.275 15.505 ;
        RECT 8.390 17.120 9.910 21.340 ;
        RECT 8.180 14.135 8.380 15.095 ;
        RECT 8.620 12.260 10.075 15.505 ;
        RECT 14.190 9.560 15.710 11.680 ;
        RECT 13.980 6.575 14.180 7.535 ;
        RECT 14.420 4.700 15.875 7.945 ;
        RECT 8.390 9.560 9.910 13.780 ;
        RECT 8.180 6.575 8.380 7.535 ;
        RECT 8.620 4.700 10.075 7.945 ;
        RECT 2.590 9.560 4.110 11.680 ;
        RECT 2.380 5.735 2.580 7.535 ;
        RECT 2.820 5.120 4.275 7.945 ;
        RECT 1.755 19.820 3.275 23.495 ;
        RECT 4.575 17.720 6.095 23.495 ;
        RECT 2.820 2.880 4.340 6.640 ;
        RECT 6.345 4.700 7.095 11.680 ;
        RECT 6.620 14.135 6.820 21.340 ;
        RECT 7.100 14.135 7.300 19.240 ;
        RECT 19.825 15.305 21.675 16.860 ;
        RECT 19.990 17.120 21.510 17.320 ;
        RECT 19.780 14.805 19.980 15.095 ;
        RECT 14.025 15.305 15.875 16.860 ;
        RECT 14.190 17.120 15.710 17.320 ;
        RECT 13.980 14.805 14.180 15.095 ;
        RECT 2.425 15.305 4.275 16.860 ;
        RECT 2.590 17.120 4.110 17.320 ;
        RECT 2.380 14.805 2.580 15.095 ;
        RECT 8.225 15.305 10.075 16.860 ;
        RECT 8.390 17.120 9.910 17.320 ;
        RECT 8.180 14.805 8.380 15.095 ;
        RECT 14.025 7.745 15.875 9.300 ;
        RECT 14.190 9.560 15.710 9.760 ;
        RECT 13.980 7.245 14.180 7.535 ;
        RECT 8.225 7.745 10.075 9.300 ;
        RECT 8.390 9.560 9.910 9.760 ;
        RECT 8.180 7.245 8.380 7.535 ;
        RECT 2.425 7.745 4.275 9.300 ;
        RECT 2.590 9.560 4.110 9.760 ;
        RECT 2.380 7.245 2.580 7.535 ;
        RECT 2.380 5.735 2.580 6.025 ;
        RECT 1.755 23.295 3.275 23.495 ;
        RECT 4.575 23.295 6.095 23.495 ;
        RECT 2.820 2.880 4.340 3.080 ;
        RECT 20.650 17.720 20.850 19.240 ;
        RECT 19.780 13.715 19.980 14.005 ;
        RECT 20.845 10.160 21.045 11.680 ;
        RECT 14.850 19.820 15.050 21.340 ;
        RECT 13.980 12.035 14.180 12.325 ;
        RECT 14.965 10.160 15.165 11.680 ;
        RECT 3.250 17.720 3.450 19.240 ;
        RECT 2.380 14.135 2.580 14.425 ;
        RECT 3.445 12.260 3.645 13.780 ;
        RECT 9.050 19.820 9.250 21.340 ;
        RECT 8.180 14.135 8.380 14.425 ;
        RECT 9.165 12.260 9.365 13.780 ;
        RECT 13.980 6.575 14.180 6.865 ;
        RECT 15.045 4.700 15.245 6.220 ;
        RECT 8.180 6.575 8.380 6.865 ;
        RECT 9.245 4.700 9.445 6.220 ;
        RECT 3.250 10.160 3.450 11.680 ;
        RECT 3.445 5.120 3.645 6.640 ;
        RECT 2.415 19.820 2.615 21.340 ;
        RECT 5.235 17.720 5.435 19.240 ;
        RECT 6.620 4.700 6.820 6.220 ;
        RECT 6.620 10.160 6.820 11.680 ;
        RECT 6.620 14.135 6.820 14.425 ;
        RECT 6.620 19.820 6.820 21.340 ;
        RECT 7.100 14.135 7.300 14.425 ;
        RECT 7.100 17.720 7.300 19.240 ;
      LAYER Metal3 ;
        RECT 2.380 5.735 2.580 6.025 ;
  END
END cml_lat_nx1_i1p5

END LIBRARY
