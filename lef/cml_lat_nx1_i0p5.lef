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
        RECT 1.820 12.025 2.020 12.745 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.460 12.875 10.660 13.595 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 7.415 13.540 8.135 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.020 7.405 21.220 8.125 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 12.865 13.540 13.585 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.420 18.335 11.620 19.055 ;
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
        RECT 0.200 6.055 25.240 6.555 ;
        RECT 0.200 21.980 25.240 22.480 ;
        RECT 0.200 0.000 0.700 22.480 ;
        RECT 24.740 0.000 25.240 22.480 ;
        RECT 13.335 7.480 14.225 7.640 ;
        RECT 21.015 7.900 21.765 8.060 ;
        RECT 1.815 12.520 2.625 12.680 ;
        RECT 9.875 12.940 10.665 13.100 ;
        RECT 8.800 8.320 9.500 8.900 ;
        RECT 3.195 13.360 15.300 13.940 ;
        RECT 14.795 14.620 21.100 15.200 ;
        RECT 12.130 8.320 20.900 8.900 ;
        RECT 8.800 12.100 12.830 12.680 ;
        RECT 12.815 12.940 14.255 13.100 ;
        RECT 8.800 19.240 21.100 19.820 ;
        RECT 13.295 14.200 21.765 14.360 ;
        RECT 3.000 18.400 15.300 18.980 ;
        RECT 2.425 17.715 4.275 17.955 ;
        RECT 2.375 15.445 4.325 15.685 ;
        RECT 3.000 15.920 3.700 17.475 ;
        RECT 3.000 17.730 3.700 17.940 ;
        RECT 2.375 15.420 2.585 15.710 ;
        RECT 8.225 17.715 10.075 17.955 ;
        RECT 8.175 15.445 10.125 15.685 ;
        RECT 8.800 15.920 9.500 17.475 ;
        RECT 8.800 17.730 9.500 17.940 ;
        RECT 9.915 15.420 10.125 15.710 ;
        RECT 14.025 17.715 15.875 17.955 ;
        RECT 13.975 15.445 15.925 15.685 ;
        RECT 14.600 15.920 15.300 17.475 ;
        RECT 14.600 17.730 15.300 17.940 ;
        RECT 13.975 15.420 14.185 15.710 ;
        RECT 19.825 17.715 21.675 17.955 ;
        RECT 19.775 15.445 21.725 15.685 ;
        RECT 20.400 15.920 21.100 17.475 ;
        RECT 20.400 17.730 21.100 17.940 ;
        RECT 21.515 15.420 21.725 15.710 ;
        RECT 14.025 11.415 15.875 11.655 ;
        RECT 13.975 9.145 15.925 9.385 ;
        RECT 14.600 9.620 15.300 11.175 ;
        RECT 14.600 11.430 15.300 11.640 ;
        RECT 13.975 9.120 14.185 9.410 ;
        RECT 19.825 11.415 21.675 11.655 ;
        RECT 19.775 9.145 21.725 9.385 ;
        RECT 20.400 9.620 21.100 11.175 ;
        RECT 20.400 11.430 21.100 11.640 ;
        RECT 21.515 9.120 21.725 9.410 ;
        RECT 8.225 11.415 10.075 11.655 ;
        RECT 8.175 9.145 10.125 9.385 ;
        RECT 8.800 9.620 9.500 11.175 ;
        RECT 8.800 11.430 9.500 11.640 ;
        RECT 8.175 9.120 8.385 9.410 ;
        RECT 8.670 23.170 9.630 23.470 ;
        RECT 8.800 23.215 9.500 23.425 ;
        RECT 2.870 23.170 3.830 23.470 ;
        RECT 3.000 23.215 3.700 23.425 ;
        RECT 8.670 5.065 9.630 5.365 ;
        RECT 8.800 5.110 9.500 5.320 ;
        RECT 3.000 18.585 3.700 18.795 ;
        RECT 2.375 12.455 2.585 12.745 ;
        RECT 3.195 13.545 3.895 13.755 ;
        RECT 8.800 19.425 9.500 19.635 ;
        RECT 9.915 12.875 10.125 13.165 ;
        RECT 8.600 13.545 9.300 13.755 ;
        RECT 14.600 18.585 15.300 18.795 ;
        RECT 13.975 12.875 14.185 13.165 ;
        RECT 14.795 14.805 15.495 15.015 ;
        RECT 20.400 19.425 21.100 19.635 ;
        RECT 21.515 14.135 21.725 14.425 ;
        RECT 20.400 14.805 21.100 15.015 ;
        RECT 14.600 13.545 15.300 13.755 ;
        RECT 13.975 7.415 14.185 7.705 ;
        RECT 14.795 8.505 15.495 8.715 ;
        RECT 21.515 7.835 21.725 8.125 ;
        RECT 20.200 8.505 20.900 8.715 ;
        RECT 8.800 12.285 9.500 12.495 ;
        RECT 8.800 8.505 9.500 8.715 ;
        RECT 12.130 8.505 12.830 8.715 ;
        RECT 12.130 12.285 12.830 12.495 ;
        RECT 12.855 12.875 13.065 13.165 ;
        RECT 12.855 19.385 13.065 19.675 ;
        RECT 13.335 14.135 13.545 14.425 ;
        RECT 13.335 18.545 13.545 18.835 ;
        RECT 13.335 7.415 13.545 7.705 ;
        RECT 21.015 7.835 21.225 8.125 ;
        RECT 1.815 12.455 2.025 12.745 ;
        RECT 10.455 12.875 10.665 13.165 ;
        RECT 13.335 12.875 13.545 13.165 ;
        RECT 11.415 18.545 11.625 18.835 ;
      LAYER Metal2 ;
        RECT 3.000 17.735 3.700 18.835 ;
        RECT 2.380 12.455 2.580 15.710 ;
        RECT 2.820 13.505 4.275 16.120 ;
        RECT 8.800 17.735 9.500 19.675 ;
        RECT 9.920 12.875 10.120 15.710 ;
        RECT 8.225 13.505 9.680 16.120 ;
        RECT 14.600 17.735 15.300 18.835 ;
        RECT 13.980 12.875 14.180 15.710 ;
        RECT 14.420 14.765 15.875 16.120 ;
        RECT 20.400 17.735 21.100 19.675 ;
        RECT 21.520 14.135 21.720 15.710 ;
        RECT 19.825 14.765 21.280 16.120 ;
        RECT 14.600 11.435 15.300 13.795 ;
        RECT 13.980 7.415 14.180 9.410 ;
        RECT 14.420 8.465 15.875 9.820 ;
        RECT 20.400 11.435 21.100 15.055 ;
        RECT 21.520 7.835 21.720 9.410 ;
        RECT 19.825 8.465 21.280 9.820 ;
        RECT 8.800 11.435 9.500 12.535 ;
        RECT 8.180 5.735 8.380 9.410 ;
        RECT 8.620 8.465 10.075 9.820 ;
        RECT 8.800 19.385 9.500 23.420 ;
        RECT 3.000 18.545 3.700 23.420 ;
        RECT 8.800 5.115 9.500 8.755 ;
        RECT 12.130 8.465 12.830 12.535 ;
        RECT 12.860 12.875 13.060 19.675 ;
        RECT 13.340 14.135 13.540 18.835 ;
        RECT 2.425 15.920 4.275 17.475 ;
        RECT 3.000 17.735 3.700 17.935 ;
        RECT 2.380 15.420 2.580 15.710 ;
        RECT 8.225 15.920 10.075 17.475 ;
        RECT 8.800 17.735 9.500 17.935 ;
        RECT 9.920 15.420 10.120 15.710 ;
        RECT 14.025 15.920 15.875 17.475 ;
        RECT 14.600 17.735 15.300 17.935 ;
        RECT 13.980 15.420 14.180 15.710 ;
        RECT 19.825 15.920 21.675 17.475 ;
        RECT 20.400 17.735 21.100 17.935 ;
        RECT 21.520 15.420 21.720 15.710 ;
        RECT 14.025 9.620 15.875 11.175 ;
        RECT 14.600 11.435 15.300 11.635 ;
        RECT 13.980 9.120 14.180 9.410 ;
        RECT 19.825 9.620 21.675 11.175 ;
        RECT 20.400 11.435 21.100 11.635 ;
        RECT 21.520 9.120 21.720 9.410 ;
        RECT 8.225 9.620 10.075 11.175 ;
        RECT 8.800 11.435 9.500 11.635 ;
        RECT 8.180 9.120 8.380 9.410 ;
        RECT 8.180 5.735 8.380 6.025 ;
        RECT 8.800 23.220 9.500 23.420 ;
        RECT 3.000 23.220 3.700 23.420 ;
        RECT 8.800 5.115 9.500 5.315 ;
        RECT 3.000 18.590 3.700 18.790 ;
        RECT 2.380 12.455 2.580 12.745 ;
        RECT 3.195 13.550 3.895 13.750 ;
        RECT 8.800 19.430 9.500 19.630 ;
        RECT 9.920 12.875 10.120 13.165 ;
        RECT 8.600 13.550 9.300 13.750 ;
        RECT 14.600 18.590 15.300 18.790 ;
        RECT 13.980 12.875 14.180 13.165 ;
        RECT 14.795 14.810 15.495 15.010 ;
        RECT 20.400 19.430 21.100 19.630 ;
        RECT 21.520 14.135 21.720 14.425 ;
        RECT 20.400 14.810 21.100 15.010 ;
        RECT 14.600 13.550 15.300 13.750 ;
        RECT 13.980 7.415 14.180 7.705 ;
        RECT 14.795 8.510 15.495 8.710 ;
        RECT 21.520 7.835 21.720 8.125 ;
        RECT 20.200 8.510 20.900 8.710 ;
        RECT 8.800 12.290 9.500 12.490 ;
        RECT 8.800 8.510 9.500 8.710 ;
        RECT 12.130 8.510 12.830 8.710 ;
        RECT 12.130 12.290 12.830 12.490 ;
        RECT 12.860 12.875 13.060 13.165 ;
        RECT 12.860 19.385 13.060 19.675 ;
        RECT 13.340 14.135 13.540 14.425 ;
        RECT 13.340 18.545 13.540 18.835 ;
      LAYER Metal3 ;
        RECT 8.180 5.735 8.380 6.025 ;
  END
END cml_lat_nx1_i0p5

END LIBRARY
