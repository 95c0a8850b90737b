# written by gleam-gen from the plan of cml_lat_nx1_i0p5
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_lat_nx1_i0p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_lat_nx1_i0p5 0 0 ;
  SIZE 25.440 BY 26.880 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.860 13.715 13.060 14.435 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.540 12.875 20.740 13.595 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 7.835 13.540 8.555 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 7.835 7.780 8.555 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.100 19.000 7.300 19.930 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.820 15.385 2.020 16.105 ;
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
        RECT 0.200 6.905 25.240 7.405 ;
        RECT 0.200 21.860 25.240 22.360 ;
        RECT 0.200 0.000 0.700 22.360 ;
        RECT 24.740 0.000 25.240 22.360 ;
        RECT 2.870 0.750 3.830 1.800 ;
        RECT 13.335 7.900 14.225 8.060 ;
        RECT 7.575 7.900 8.425 8.060 ;
        RECT 12.855 13.780 14.225 13.940 ;
        RECT 19.735 12.940 20.745 13.100 ;
        RECT 3.000 9.160 3.700 9.740 ;
        RECT 14.600 15.040 21.295 15.620 ;
        RECT 3.195 14.200 9.500 14.780 ;
        RECT 6.370 8.320 15.495 8.900 ;
        RECT 3.000 13.360 7.070 13.940 ;
        RECT 7.535 15.880 8.425 16.040 ;
        RECT 3.000 19.240 21.100 19.820 ;
        RECT 1.815 15.880 6.385 16.040 ;
        RECT 3.000 20.080 15.300 20.660 ;
        RECT 14.025 18.580 15.875 18.820 ;
        RECT 13.975 16.310 15.925 16.550 ;
        RECT 14.600 16.785 15.300 18.340 ;
        RECT 14.600 18.595 15.300 18.805 ;
        RECT 13.975 16.285 14.185 16.575 ;
        RECT 19.825 18.580 21.675 18.820 ;
        RECT 19.775 16.310 21.725 16.550 ;
        RECT 20.400 16.785 21.100 18.340 ;
        RECT 20.400 18.595 21.100 18.805 ;
        RECT 19.775 16.285 19.985 16.575 ;
        RECT 8.225 18.580 10.075 18.820 ;
        RECT 8.175 16.310 10.125 16.550 ;
        RECT 8.800 16.785 9.500 18.340 ;
        RECT 8.800 18.595 9.500 18.805 ;
        RECT 8.175 16.285 8.385 16.575 ;
        RECT 2.425 18.580 4.275 18.820 ;
        RECT 2.375 16.310 4.325 16.550 ;
        RECT 3.000 16.785 3.700 18.340 ;
        RECT 3.000 18.595 3.700 18.805 ;
        RECT 2.375 16.285 2.585 16.575 ;
        RECT 14.025 12.255 15.875 12.495 ;
        RECT 13.975 9.985 15.925 10.225 ;
        RECT 14.600 10.460 15.300 12.015 ;
        RECT 14.600 12.270 15.300 12.480 ;
        RECT 13.975 9.960 14.185 10.250 ;
        RECT 8.225 12.255 10.075 12.495 ;
        RECT 8.175 9.985 10.125 10.225 ;
        RECT 8.800 10.460 9.500 12.015 ;
        RECT 8.800 12.270 9.500 12.480 ;
        RECT 8.175 9.960 8.385 10.250 ;
        RECT 2.425 12.255 4.275 12.495 ;
        RECT 2.375 9.985 4.325 10.225 ;
        RECT 3.000 10.460 3.700 12.015 ;
        RECT 3.000 12.270 3.700 12.480 ;
        RECT 2.375 9.960 2.585 10.250 ;
        RECT 4.690 23.050 5.650 23.350 ;
        RECT 4.820 23.095 5.520 23.305 ;
        RECT 2.870 23.050 3.830 23.350 ;
        RECT 3.000 23.095 3.700 23.305 ;
        RECT 2.870 1.500 3.830 1.800 ;
        RECT 2.870 5.680 3.830 5.980 ;
        RECT 3.000 5.725 3.700 5.935 ;
        RECT 14.600 20.265 15.300 20.475 ;
        RECT 13.975 13.715 14.185 14.005 ;
        RECT 14.600 15.225 15.300 15.435 ;
        RECT 20.400 19.425 21.100 19.635 ;
        RECT 19.775 12.875 19.985 13.165 ;
        RECT 20.595 15.225 21.295 15.435 ;
        RECT 8.800 20.265 9.500 20.475 ;
        RECT 8.175 15.815 8.385 16.105 ;
        RECT 8.800 14.385 9.500 14.595 ;
        RECT 3.000 19.425 3.700 19.635 ;
        RECT 2.375 15.815 2.585 16.105 ;
        RECT 3.195 14.385 3.895 14.595 ;
        RECT 13.975 7.835 14.185 8.125 ;
        RECT 14.795 8.505 15.495 8.715 ;
        RECT 8.175 7.835 8.385 8.125 ;
        RECT 8.995 8.505 9.695 8.715 ;
        RECT 3.000 13.545 3.700 13.755 ;
        RECT 3.000 9.345 3.700 9.555 ;
        RECT 4.820 19.425 5.520 19.635 ;
        RECT 3.000 20.265 3.700 20.475 ;
        RECT 6.370 8.505 7.070 8.715 ;
        RECT 6.370 13.545 7.070 13.755 ;
        RECT 7.575 15.815 7.785 16.105 ;
        RECT 7.575 19.385 7.785 19.675 ;
        RECT 6.135 15.815 6.345 16.105 ;
        RECT 6.135 20.225 6.345 20.515 ;
        RECT 12.855 13.715 13.065 14.005 ;
        RECT 20.535 12.875 20.745 13.165 ;
        RECT 13.335 7.835 13.545 8.125 ;
        RECT 7.575 7.835 7.785 8.125 ;
        RECT 7.095 19.385 7.305 19.675 ;
        RECT 1.815 15.815 2.025 16.105 ;
      LAYER Metal2 ;
        RECT 14.600 18.600 15.300 20.515 ;
        RECT 13.980 13.715 14.180 16.575 ;
        RECT 14.420 15.185 15.875 16.985 ;
        RECT 20.400 18.600 21.100 19.675 ;
        RECT 19.780 12.875 19.980 16.575 ;
        RECT 20.220 15.185 21.675 16.985 ;
        RECT 8.800 18.600 9.500 20.515 ;
        RECT 8.180 15.815 8.380 16.575 ;
        RECT 8.620 14.345 10.075 16.985 ;
        RECT 3.000 18.600 3.700 19.675 ;
        RECT 2.380 15.815 2.580 16.575 ;
        RECT 2.820 14.345 4.275 16.985 ;
        RECT 14.600 12.275 15.300 15.475 ;
        RECT 13.980 7.835 14.180 10.250 ;
        RECT 14.420 8.465 15.875 10.660 ;
        RECT 8.800 12.275 9.500 14.635 ;
        RECT 8.180 7.835 8.380 10.250 ;
        RECT 8.620 8.465 10.075 10.660 ;
        RECT 3.000 12.275 3.700 13.795 ;
        RECT 2.380 5.735 2.580 10.250 ;
        RECT 2.820 9.305 4.275 10.660 ;
        RECT 4.820 19.385 5.520 23.300 ;
        RECT 3.000 20.225 3.700 23.300 ;
        RECT 3.000 5.730 3.700 9.595 ;
        RECT 6.370 8.465 7.070 13.795 ;
        RECT 7.580 15.815 7.780 19.675 ;
        RECT 6.140 15.815 6.340 20.515 ;
        RECT 14.025 16.785 15.875 18.340 ;
        RECT 14.600 18.600 15.300 18.800 ;
        RECT 13.980 16.285 14.180 16.575 ;
        RECT 19.825 16.785 21.675 18.340 ;
        RECT 20.400 18.600 21.100 18.800 ;
        RECT 19.780 16.285 19.980 16.575 ;
        RECT 8.225 16.785 10.075 18.340 ;
        RECT 8.800 18.600 9.500 18.800 ;
        RECT 8.180 16.285 8.380 16.575 ;
        RECT 2.425 16.785 4.275 18.340 ;
        RECT 3.000 18.600 3.700 18.800 ;
        RECT 2.380 16.285 2.580 16.575 ;
        RECT 14.025 10.460 15.875 12.015 ;
        RECT 14.600 12.275 15.300 12.475 ;
        RECT 13.980 9.960 14.180 10.250 ;
        RECT 8.225 10.460 10.075 12.015 ;
        RECT 8.800 12.275 9.500 12.475 ;
        RECT 8.180 9.960 8.380 10.250 ;
        RECT 2.425 10.460 4.275 12.015 ;
        RECT 3.000 12.275 3.700 12.475 ;
        RECT 2.380 9.960 2.580 10.250 ;
        RECT 2.380 5.735 2.580 6.025 ;
        RECT 4.820 23.100 5.520 23.300 ;
        RECT 3.000 23.100 3.700 23.300 ;
        RECT 3.000 5.730 3.700 5.930 ;
        RECT 14.600 20.270 15.300 20.470 ;
        RECT 13.980 13.715 14.180 14.005 ;
        RECT 14.600 15.230 15.300 15.430 ;
        RECT 20.400 19.430 21.100 19.630 ;
        RECT 19.780 12.875 19.980 13.165 ;
        RECT 20.595 15.230 21.295 15.430 ;
        RECT 8.800 20.270 9.500 20.470 ;
        RECT 8.180 15.815 8.380 16.105 ;
        RECT 8.800 14.390 9.500 14.590 ;
        RECT 3.000 19.430 3.700 19.630 ;
        RECT 2.380 15.815 2.580 16.105 ;
        RECT 3.195 14.390 3.895 14.590 ;
        RECT 13.980 7.835 14.180 8.125 ;
        RECT 14.795 8.510 15.495 8.710 ;
        RECT 8.180 7.835 8.380 8.125 ;
        RECT 8.995 8.510 9.695 8.710 ;
        RECT 3.000 13.550 3.700 13.750 ;
        RECT 3.000 9.350 3.700 9.550 ;
        RECT 4.820 19.430 5.520 19.630 ;
        RECT 3.000 20.270 3.700 20.470 ;
        RECT 6.370 8.510 7.070 8.710 ;
        RECT 6.370 13.550 7.070 13.750 ;
        RECT 7.580 15.815 7.780 16.105 ;
        RECT 7.580 19.385 7.780 19.675 ;
        RECT 6.140 15.815 6.340 16.105 ;
        RECT 6.140 20.225 6.340 20.515 ;
      LAYER Metal3 ;
        RECT 2.380 5.735 2.580 6.025 ;
  END
END cml_lat_nx1_i0p5

END LIBRARY
