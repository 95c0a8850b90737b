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
        RECT 13.340 11.615 13.540 12.335 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.540 12.445 20.740 13.165 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 6.985 13.540 7.705 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 6.070 7.780 6.865 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.820 19.165 14.020 19.885 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.100 17.495 7.300 18.215 ;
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
        RECT 0.200 5.350 25.240 5.850 ;
        RECT 0.200 20.290 25.240 20.790 ;
        RECT 0.200 0.000 0.700 20.790 ;
        RECT 24.740 0.000 25.240 20.790 ;
        RECT 2.870 25.080 3.830 26.130 ;
        RECT 4.690 25.080 5.650 26.130 ;
        RECT 13.335 7.480 14.225 7.640 ;
        RECT 7.575 6.220 8.425 6.380 ;
        RECT 13.335 11.680 14.225 11.840 ;
        RECT 19.735 12.940 20.745 13.100 ;
        RECT 3.000 7.480 3.700 8.060 ;
        RECT 14.600 13.780 21.295 14.360 ;
        RECT 3.195 12.100 9.500 12.680 ;
        RECT 4.930 6.640 15.495 7.220 ;
        RECT 3.000 11.260 5.630 11.840 ;
        RECT 1.775 13.360 2.625 13.520 ;
        RECT 1.775 19.240 21.100 19.820 ;
        RECT 7.535 12.940 8.425 13.100 ;
        RECT 3.000 17.560 15.300 18.140 ;
        RECT 14.025 17.010 15.875 17.250 ;
        RECT 13.975 14.740 15.925 14.980 ;
        RECT 14.600 15.215 15.300 16.770 ;
        RECT 14.600 17.025 15.300 17.235 ;
        RECT 13.975 14.715 14.185 15.005 ;
        RECT 19.825 17.010 21.675 17.250 ;
        RECT 19.775 14.740 21.725 14.980 ;
        RECT 20.400 15.215 21.100 16.770 ;
        RECT 20.400 17.025 21.100 17.235 ;
        RECT 19.775 14.715 19.985 15.005 ;
        RECT 2.425 17.010 4.275 17.250 ;
        RECT 2.375 14.740 4.325 14.980 ;
        RECT 3.000 15.215 3.700 16.770 ;
        RECT 3.000 17.025 3.700 17.235 ;
        RECT 2.375 14.715 2.585 15.005 ;
        RECT 8.225 17.010 10.075 17.250 ;
        RECT 8.175 14.740 10.125 14.980 ;
        RECT 8.800 15.215 9.500 16.770 ;
        RECT 8.800 17.025 9.500 17.235 ;
        RECT 8.175 14.715 8.385 15.005 ;
        RECT 14.025 10.800 15.875 11.040 ;
        RECT 13.975 8.530 15.925 8.770 ;
        RECT 14.600 9.005 15.300 10.560 ;
        RECT 14.600 10.815 15.300 11.025 ;
        RECT 13.975 8.505 14.185 8.795 ;
        RECT 8.225 10.800 10.075 11.040 ;
        RECT 8.175 8.530 10.125 8.770 ;
        RECT 8.800 9.005 9.500 10.560 ;
        RECT 8.800 10.815 9.500 11.025 ;
        RECT 8.175 8.505 8.385 8.795 ;
        RECT 2.425 10.800 4.275 11.040 ;
        RECT 2.375 8.530 4.325 8.770 ;
        RECT 3.000 9.005 3.700 10.560 ;
        RECT 3.000 10.815 3.700 11.025 ;
        RECT 2.375 8.505 2.585 8.795 ;
        RECT 2.870 22.455 3.830 22.755 ;
        RECT 2.870 25.080 3.830 25.380 ;
        RECT 3.000 22.500 3.700 22.710 ;
        RECT 4.690 22.455 5.650 22.755 ;
        RECT 4.690 25.080 5.650 25.380 ;
        RECT 4.820 22.500 5.520 22.710 ;
        RECT 2.870 4.360 3.830 4.660 ;
        RECT 3.000 4.405 3.700 4.615 ;
        RECT 14.600 17.745 15.300 17.955 ;
        RECT 13.975 11.615 14.185 11.905 ;
        RECT 14.600 13.965 15.300 14.175 ;
        RECT 20.400 19.425 21.100 19.635 ;
        RECT 19.775 12.875 19.985 13.165 ;
        RECT 20.595 13.965 21.295 14.175 ;
        RECT 3.000 17.745 3.700 17.955 ;
        RECT 2.375 13.295 2.585 13.585 ;
        RECT 3.195 12.285 3.895 12.495 ;
        RECT 8.800 19.425 9.500 19.635 ;
        RECT 8.175 12.875 8.385 13.165 ;
        RECT 8.800 12.285 9.500 12.495 ;
        RECT 13.975 7.415 14.185 7.705 ;
        RECT 14.795 6.825 15.495 7.035 ;
        RECT 8.175 6.155 8.385 6.445 ;
        RECT 8.995 6.825 9.695 7.035 ;
        RECT 3.000 11.445 3.700 11.655 ;
        RECT 3.000 7.665 3.700 7.875 ;
        RECT 3.000 19.425 3.700 19.635 ;
        RECT 4.820 17.745 5.520 17.955 ;
        RECT 4.930 6.825 5.630 7.035 ;
        RECT 4.930 11.445 5.630 11.655 ;
        RECT 1.815 13.295 2.025 13.585 ;
        RECT 1.815 19.385 2.025 19.675 ;
        RECT 7.575 12.875 7.785 13.165 ;
        RECT 7.575 17.705 7.785 17.995 ;
        RECT 13.335 11.615 13.545 11.905 ;
        RECT 20.535 12.875 20.745 13.165 ;
        RECT 13.335 7.415 13.545 7.705 ;
        RECT 7.575 6.155 7.785 6.445 ;
        RECT 13.815 19.385 14.025 19.675 ;
        RECT 7.095 17.705 7.305 17.995 ;
      LAYER Metal2 ;
        RECT 14.600 17.030 15.300 17.995 ;
        RECT 13.980 11.615 14.180 15.005 ;
        RECT 14.420 13.925 15.875 15.415 ;
        RECT 20.400 17.030 21.100 19.675 ;
        RECT 19.780 12.875 19.980 15.005 ;
        RECT 20.220 13.925 21.675 15.415 ;
        RECT 3.000 17.030 3.700 17.995 ;
        RECT 2.380 13.295 2.580 15.005 ;
        RECT 2.820 12.245 4.275 15.415 ;
        RECT 8.800 17.030 9.500 19.675 ;
        RECT 8.180 12.875 8.380 15.005 ;
        RECT 8.620 12.245 10.075 15.415 ;
        RECT 14.600 10.820 15.300 14.215 ;
        RECT 13.980 7.415 14.180 8.795 ;
        RECT 14.420 6.785 15.875 9.205 ;
        RECT 8.800 10.820 9.500 12.535 ;
        RECT 8.180 6.155 8.380 8.795 ;
        RECT 8.620 6.785 10.075 9.205 ;
        RECT 3.000 10.820 3.700 11.695 ;
        RECT 2.380 5.735 2.580 8.795 ;
        RECT 2.820 7.625 4.275 9.205 ;
        RECT 3.000 19.385 3.700 22.705 ;
        RECT 4.820 17.705 5.520 22.705 ;
        RECT 3.000 4.410 3.700 7.915 ;
        RECT 4.930 6.785 5.630 11.695 ;
        RECT 1.820 13.295 2.020 19.675 ;
        RECT 7.580 12.875 7.780 17.995 ;
        RECT 14.025 15.215 15.875 16.770 ;
        RECT 14.600 17.030 15.300 17.230 ;
        RECT 13.980 14.715 14.180 15.005 ;
        RECT 19.825 15.215 21.675 16.770 ;
        RECT 20.400 17.030 21.100 17.230 ;
        RECT 19.780 14.715 19.980 15.005 ;
        RECT 2.425 15.215 4.275 16.770 ;
        RECT 3.000 17.030 3.700 17.230 ;
        RECT 2.380 14.715 2.580 15.005 ;
        RECT 8.225 15.215 10.075 16.770 ;
        RECT 8.800 17.030 9.500 17.230 ;
        RECT 8.180 14.715 8.380 15.005 ;
        RECT 14.025 9.005 15.875 10.560 ;
        RECT 14.600 10.820 15.300 11.020 ;
        RECT 13.980 8.505 14.180 8.795 ;
        RECT 8.225 9.005 10.075 10.560 ;
        RECT 8.800 10.820 9.500 11.020 ;
        RECT 8.180 8.505 8.380 8.795 ;
        RECT 2.425 9.005 4.275 10.560 ;
        RECT 3.000 10.820 3.700 11.020 ;
        RECT 2.380 8.505 2.580 8.795 ;
        RECT 2.380 5.735 2.580 6.025 ;
        RECT 3.000 22.505 3.700 22.705 ;
        RECT 4.820 22.505 5.520 22.705 ;
        RECT 3.000 4.410 3.700 4.610 ;
        RECT 14.600 17.750 15.300 17.950 ;
        RECT 13.980 11.615 14.180 11.905 ;
        RECT 14.600 13.970 15.300 14.170 ;
        RECT 20.400 19.430 21.100 19.630 ;
        RECT 19.780 12.875 19.980 13.165 ;
        RECT 20.595 13.970 21.295 14.170 ;
        RECT 3.000 17.750 3.700 17.950 ;
        RECT 2.380 13.295 2.580 13.585 ;
        RECT 3.195 12.290 3.895 12.490 ;
        RECT 8.800 19.430 9.500 19.630 ;
        RECT 8.180 12.875 8.380 13.165 ;
        RECT 8.800 12.290 9.500 12.490 ;
        RECT 13.980 7.415 14.180 7.705 ;
        RECT 14.795 6.830 15.495 7.030 ;
        RECT 8.180 6.155 8.380 6.445 ;
        RECT 8.995 6.830 9.695 7.030 ;
        RECT 3.000 11.450 3.700 11.650 ;
        RECT 3.000 7.670 3.700 7.870 ;
        RECT 3.000 19.430 3.700 19.630 ;
        RECT 4.820 17.750 5.520 17.950 ;
        RECT 4.930 6.830 5.630 7.030 ;
        RECT 4.930 11.450 5.630 11.650 ;
        RECT 1.820 13.295 2.020 13.585 ;
        RECT 1.820 19.385 2.020 19.675 ;
        RECT 7.580 12.875 7.780 13.165 ;
        RECT 7.580 17.705 7.780 17.995 ;
      LAYER Metal3 ;
        RECT 2.380 5.735 2.580 6.025 ;
  END
END cml_lat_nx1_i0p5

END LIBRARY
