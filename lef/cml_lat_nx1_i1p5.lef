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
        RECT 20.540 11.615 20.740 12.335 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 14.125 13.540 14.845 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.220 6.985 16.420 7.705 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 6.950 7.780 7.705 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.100 18.560 7.300 20.080 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.700 14.555 4.900 15.275 ;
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
        RECT 0.200 4.625 25.240 5.125 ;
        RECT 0.200 22.560 25.240 23.060 ;
        RECT 0.200 0.000 0.700 23.060 ;
        RECT 24.740 0.000 25.240 23.060 ;
        RECT 13.935 7.480 16.425 7.640 ;
        RECT 7.575 7.480 8.425 7.640 ;
        RECT 19.735 12.100 20.745 12.260 ;
        RECT 13.335 14.620 14.225 14.780 ;
        RECT 3.400 5.800 3.690 7.640 ;
        RECT 14.920 12.520 21.090 14.360 ;
        RECT 3.400 12.940 9.410 14.780 ;
        RECT 6.575 5.380 15.290 7.220 ;
        RECT 3.205 10.840 6.865 12.680 ;
        RECT 7.535 15.040 8.425 15.200 ;
        RECT 3.205 18.400 15.095 20.240 ;
        RECT 2.335 15.040 6.865 15.200 ;
        RECT 2.320 20.500 20.895 22.340 ;
        RECT 19.825 17.940 21.675 18.180 ;
        RECT 19.775 15.670 21.725 15.910 ;
        RECT 20.400 16.145 21.100 17.700 ;
        RECT 19.990 17.955 21.510 18.165 ;
        RECT 19.775 15.645 19.985 15.935 ;
        RECT 14.025 17.940 15.875 18.180 ;
        RECT 13.975 15.670 15.925 15.910 ;
        RECT 14.600 16.145 15.300 17.700 ;
        RECT 14.190 17.955 15.710 18.165 ;
        RECT 13.975 15.645 14.185 15.935 ;
        RECT 8.225 17.940 10.075 18.180 ;
        RECT 8.175 15.670 10.125 15.910 ;
        RECT 8.800 16.145 9.500 17.700 ;
        RECT 8.390 17.955 9.910 18.165 ;
        RECT 8.175 15.645 8.385 15.935 ;
        RECT 2.425 17.940 4.275 18.180 ;
        RECT 2.375 15.670 4.325 15.910 ;
        RECT 3.000 16.145 3.700 17.700 ;
        RECT 2.590 17.955 4.110 18.165 ;
        RECT 2.375 15.645 2.585 15.935 ;
        RECT 14.025 10.380 15.875 10.620 ;
        RECT 13.975 8.110 15.925 8.350 ;
        RECT 14.600 8.585 15.300 10.140 ;
        RECT 14.190 10.395 15.710 10.605 ;
        RECT 13.975 8.085 14.185 8.375 ;
        RECT 8.225 10.380 10.075 10.620 ;
        RECT 8.175 8.110 10.125 8.350 ;
        RECT 8.800 8.585 9.500 10.140 ;
        RECT 8.390 10.395 9.910 10.605 ;
        RECT 8.175 8.085 8.385 8.375 ;
        RECT 2.425 10.380 4.275 10.620 ;
        RECT 2.375 8.110 4.325 8.350 ;
        RECT 3.000 8.585 3.700 10.140 ;
        RECT 2.590 10.395 4.110 10.605 ;
        RECT 2.375 8.085 2.585 8.375 ;
        RECT 4.355 23.750 6.315 24.050 ;
        RECT 4.575 23.795 6.095 24.005 ;
        RECT 1.485 23.750 3.445 24.050 ;
        RECT 1.705 23.795 3.225 24.005 ;
        RECT 2.600 3.635 4.560 3.935 ;
        RECT 2.820 3.680 4.340 3.890 ;
        RECT 20.645 20.660 20.855 22.180 ;
        RECT 19.775 12.035 19.985 12.325 ;
        RECT 20.840 12.680 21.050 14.200 ;
        RECT 14.845 18.560 15.055 20.080 ;
        RECT 13.975 14.555 14.185 14.845 ;
        RECT 14.960 12.680 15.170 14.200 ;
        RECT 9.045 20.660 9.255 22.180 ;
        RECT 8.175 14.975 8.385 15.265 ;
        RECT 9.160 13.100 9.370 14.620 ;
        RECT 3.245 18.560 3.455 20.080 ;
        RECT 2.375 14.975 2.585 15.265 ;
        RECT 3.440 13.100 3.650 14.620 ;
        RECT 13.975 7.415 14.185 7.705 ;
        RECT 15.040 5.540 15.250 7.060 ;
        RECT 8.175 7.415 8.385 7.705 ;
        RECT 9.240 5.540 9.450 7.060 ;
        RECT 3.245 11.000 3.455 12.520 ;
        RECT 3.440 5.960 3.650 7.480 ;
        RECT 5.230 18.560 5.440 20.080 ;
        RECT 2.360 20.660 2.570 22.180 ;
        RECT 6.615 5.540 6.825 7.060 ;
        RECT 6.615 11.000 6.825 12.520 ;
        RECT 7.575 14.975 7.785 15.265 ;
        RECT 7.575 18.560 7.785 20.080 ;
        RECT 6.615 14.975 6.825 15.265 ;
        RECT 6.615 20.660 6.825 22.180 ;
        RECT 20.535 12.035 20.745 12.325 ;
        RECT 13.335 14.555 13.545 14.845 ;
        RECT 16.215 7.415 16.425 7.705 ;
        RECT 7.575 7.415 7.785 7.705 ;
        RECT 7.095 18.560 7.305 20.080 ;
        RECT 4.695 14.975 4.905 15.265 ;
      LAYER Metal2 ;
        RECT 19.990 17.960 21.510 22.180 ;
        RECT 19.780 12.035 19.980 15.935 ;
        RECT 20.220 12.680 21.675 16.345 ;
        RECT 14.190 17.960 15.710 20.080 ;
        RECT 13.980 14.555 14.180 15.935 ;
        RECT 14.420 12.680 15.875 16.345 ;
        RECT 8.390 17.960 9.910 22.180 ;
        RECT 8.180 14.975 8.380 15.935 ;
        RECT 8.620 13.100 10.075 16.345 ;
        RECT 2.590 17.960 4.110 20.080 ;
        RECT 2.380 14.975 2.580 15.935 ;
        RECT 2.820 13.100 4.275 16.345 ;
        RECT 14.190 10.400 15.710 14.200 ;
        RECT 13.980 7.415 14.180 8.375 ;
        RECT 14.420 5.540 15.875 8.785 ;
        RECT 8.390 10.400 9.910 14.620 ;
        RECT 8.180 7.415 8.380 8.375 ;
        RECT 8.620 5.540 10.075 8.785 ;
        RECT 2.590 10.400 4.110 12.520 ;
        RECT 2.380 5.735 2.580 8.375 ;
        RECT 2.820 5.960 4.275 8.785 ;
        RECT 4.575 18.560 6.095 24.000 ;
        RECT 1.705 20.660 3.225 24.000 ;
        RECT 2.820 3.685 4.340 7.480 ;
        RECT 6.345 5.540 7.095 12.520 ;
        RECT 7.580 14.975 7.780 20.080 ;
        RECT 6.620 14.975 6.820 22.180 ;
        RECT 19.825 16.145 21.675 17.700 ;
        RECT 19.990 17.960 21.510 18.160 ;
        RECT 19.780 15.645 19.980 15.935 ;
        RECT 14.025 16.145 15.875 17.700 ;
        RECT 14.190 17.960 15.710 18.160 ;
        RECT 13.980 15.645 14.180 15.935 ;
        RECT 8.225 16.145 10.075 17.700 ;
        RECT 8.390 17.960 9.910 18.160 ;
        RECT 8.180 15.645 8.380 15.935 ;
        RECT 2.425 16.145 4.275 17.700 ;
        RECT 2.590 17.960 4.110 18.160 ;
        RECT 2.380 15.645 2.580 15.935 ;
        RECT 14.025 8.585 15.875 10.140 ;
        RECT 14.190 10.400 15.710 10.600 ;
        RECT 13.980 8.085 14.180 8.375 ;
        RECT 8.225 8.585 10.075 10.140 ;
        RECT 8.390 10.400 9.910 10.600 ;
        RECT 8.180 8.085 8.380 8.375 ;
        RECT 2.425 8.585 4.275 10.140 ;
        RECT 2.590 10.400 4.110 10.600 ;
        RECT 2.380 8.085 2.580 8.375 ;
        RECT 2.380 5.735 2.580 6.025 ;
        RECT 4.575 23.800 6.095 24.000 ;
        RECT 1.705 23.800 3.225 24.000 ;
        RECT 2.820 3.685 4.340 3.885 ;
        RECT 20.650 20.660 20.850 22.180 ;
        RECT 19.780 12.035 19.980 12.325 ;
        RECT 20.845 12.680 21.045 14.200 ;
        RECT 14.850 18.560 15.050 20.080 ;
        RECT 13.980 14.555 14.180 14.845 ;
        RECT 14.965 12.680 15.165 14.200 ;
        RECT 9.050 20.660 9.250 22.180 ;
        RECT 8.180 14.975 8.380 15.265 ;
        RECT 9.165 13.100 9.365 14.620 ;
        RECT 3.250 18.560 3.450 20.080 ;
        RECT 2.380 14.975 2.580 15.265 ;
        RECT 3.445 13.100 3.645 14.620 ;
        RECT 13.980 7.415 14.180 7.705 ;
        RECT 15.045 5.540 15.245 7.060 ;
        RECT 8.180 7.415 8.380 7.705 ;
        RECT 9.245 5.540 9.445 7.060 ;
        RECT 3.250 11.000 3.450 12.520 ;
        RECT 3.445 5.960 3.645 7.480 ;
        RECT 5.235 18.560 5.435 20.080 ;
        RECT 2.365 20.660 2.565 22.180 ;
        RECT 6.620 5.540 6.820 7.060 ;
        RECT 6.620 11.000 6.820 12.520 ;
        RECT 7.580 14.975 7.780 15.265 ;
        RECT 7.580 18.560 7.780 20.080 ;
        RECT 6.620 14.975 6.820 15.265 ;
        RECT 6.620 20.660 6.820 22.180 ;
      LAYER Metal3 ;
        RECT 2.380 5.735 2.580 6.025 ;
  END
END cml_lat_nx1_i1p5

END LIBRARY
