# written by gleam-gen from the plan of cml_lat_dup_nx1_i0p5
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_lat_dup_nx1_i0p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_lat_dup_nx1_i0p5 0 0 ;
  SIZE 50.880 BY 26.880 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.260 13.715 3.460 14.435 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.900 12.035 12.100 12.755 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.380 14.125 12.580 14.845 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.620 12.025 18.820 12.745 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.820 18.755 14.020 19.475 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 19.595 4.420 20.315 ;
    END
  END Q_N
  PIN VBT
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.780 50.880 5.980 ;
    END
  END VBT
  PIN GND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 25.380 50.880 26.880 ;
    END
  END GND
  PIN VEE
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 50.880 1.500 ;
    END
  END VEE
  OBS
      LAYER Metal1 ;
        RECT 0.200 6.055 25.240 6.555 ;
        RECT 0.200 21.980 25.240 22.480 ;
        RECT 0.200 0.000 0.700 22.480 ;
        RECT 24.740 0.000 25.240 22.480 ;
        RECT 11.845 14.620 14.225 14.780 ;
        RECT 18.615 12.520 21.765 12.680 ;
        RECT 1.775 13.780 3.465 13.940 ;
        RECT 7.535 12.100 12.105 12.260 ;
        RECT 14.600 7.900 15.300 8.480 ;
        RECT 3.195 15.040 12.350 15.620 ;
        RECT 11.650 20.920 15.300 21.500 ;
        RECT 3.195 7.900 9.300 8.480 ;
        RECT 20.400 20.080 22.910 20.660 ;
        RECT 14.600 15.040 20.900 15.620 ;
        RECT 8.800 14.200 11.390 14.780 ;
        RECT 8.800 18.820 14.025 19.400 ;
        RECT 3.000 12.940 6.110 13.520 ;
        RECT 1.295 19.660 6.110 20.240 ;
        RECT 2.335 7.060 4.945 7.220 ;
        RECT 9.875 7.480 16.465 7.640 ;
        RECT 25.640 6.055 50.680 6.555 ;
        RECT 25.640 21.980 50.680 22.480 ;
        RECT 50.180 0.000 50.680 22.480 ;
        RECT 25.640 0.000 26.140 22.480 ;
        RECT 34.415 14.620 36.945 14.780 ;
        RECT 29.115 14.620 31.825 14.780 ;
        RECT 44.975 13.360 48.545 13.520 ;
        RECT 40.175 13.360 41.005 13.520 ;
        RECT 35.580 8.320 36.280 8.900 ;
        RECT 37.570 13.780 47.685 14.360 ;
        RECT 35.580 20.920 38.270 21.500 ;
        RECT 41.580 7.060 47.685 7.640 ;
        RECT 27.970 20.920 30.480 21.500 ;
        RECT 29.980 15.040 36.280 15.620 ;
        RECT 38.530 12.520 42.080 13.100 ;
        RECT 38.530 18.820 42.080 19.400 ;
        RECT 47.180 12.520 49.790 13.100 ;
        RECT 45.935 18.820 49.790 19.400 ;
        RECT 45.380 7.900 48.545 8.060 ;
        RECT 40.715 7.900 43.345 8.060 ;
        RECT 2.425 18.325 4.275 18.565 ;
        RECT 2.375 16.055 4.325 16.295 ;
        RECT 3.000 16.530 3.700 18.085 ;
        RECT 3.000 18.340 3.700 18.550 ;
        RECT 2.375 16.030 2.585 16.320 ;
        RECT 8.225 18.325 10.075 18.565 ;
        RECT 8.175 16.055 10.125 16.295 ;
        RECT 8.800 16.530 9.500 18.085 ;
        RECT 8.800 18.340 9.500 18.550 ;
        RECT 9.915 16.030 10.125 16.320 ;
        RECT 2.425 11.405 4.275 11.645 ;
        RECT 2.375 9.135 4.325 9.375 ;
        RECT 3.000 9.610 3.700 11.165 ;
        RECT 3.000 11.420 3.700 11.630 ;
        RECT 2.375 9.110 2.585 9.400 ;
        RECT 8.225 11.405 10.075 11.645 ;
        RECT 8.175 9.135 10.125 9.375 ;
        RECT 8.800 9.610 9.500 11.165 ;
        RECT 8.800 11.420 9.500 11.630 ;
        RECT 9.915 9.110 10.125 9.400 ;
        RECT 14.025 18.325 15.875 18.565 ;
        RECT 13.975 16.055 15.925 16.295 ;
        RECT 14.600 16.530 15.300 18.085 ;
        RECT 14.600 18.340 15.300 18.550 ;
        RECT 13.975 16.030 14.185 16.320 ;
        RECT 19.825 18.325 21.675 18.565 ;
        RECT 19.775 16.055 21.725 16.295 ;
        RECT 20.400 16.530 21.100 18.085 ;
        RECT 20.400 18.340 21.100 18.550 ;
        RECT 21.515 16.030 21.725 16.320 ;
        RECT 14.025 11.405 15.875 11.645 ;
        RECT 13.975 9.135 15.925 9.375 ;
        RECT 14.600 9.610 15.300 11.165 ;
        RECT 14.600 11.420 15.300 11.630 ;
        RECT 13.975 9.110 14.185 9.400 ;
        RECT 8.670 23.170 9.630 23.470 ;
        RECT 8.800 23.215 9.500 23.425 ;
        RECT 2.870 23.170 3.830 23.470 ;
        RECT 3.000 23.215 3.700 23.425 ;
        RECT 14.470 5.065 15.430 5.365 ;
        RECT 14.600 5.110 15.300 5.320 ;
        RECT 3.000 19.845 3.700 20.055 ;
        RECT 2.375 13.715 2.585 14.005 ;
        RECT 3.195 15.225 3.895 15.435 ;
        RECT 8.800 19.005 9.500 19.215 ;
        RECT 9.915 12.035 10.125 12.325 ;
        RECT 8.600 15.225 9.300 15.435 ;
        RECT 3.000 13.125 3.700 13.335 ;
        RECT 2.375 6.995 2.585 7.285 ;
        RECT 3.195 8.085 3.895 8.295 ;
        RECT 8.800 14.385 9.500 14.595 ;
        RECT 9.915 7.415 10.125 7.705 ;
        RECT 8.600 8.085 9.300 8.295 ;
        RECT 14.600 21.105 15.300 21.315 ;
        RECT 13.975 14.555 14.185 14.845 ;
        RECT 14.600 15.225 15.300 15.435 ;
        RECT 20.400 20.265 21.100 20.475 ;
        RECT 21.515 12.455 21.725 12.745 ;
        RECT 20.200 15.225 20.900 15.435 ;
        RECT 14.600 8.085 15.300 8.295 ;
        RECT 11.650 15.225 12.350 15.435 ;
        RECT 11.650 21.105 12.350 21.315 ;
        RECT 10.690 14.385 11.390 14.595 ;
        RECT 10.690 19.005 11.390 19.215 ;
        RECT 5.410 13.125 6.110 13.335 ;
        RECT 5.410 19.845 6.110 20.055 ;
        RECT 12.375 14.555 12.585 14.845 ;
        RECT 18.615 12.455 18.825 12.745 ;
        RECT 3.255 13.715 3.465 14.005 ;
        RECT 11.895 12.035 12.105 12.325 ;
        RECT 13.815 18.965 14.025 19.255 ;
        RECT 4.215 19.805 4.425 20.095 ;
        RECT 13.335 14.555 13.545 14.845 ;
        RECT 19.095 12.455 19.305 12.745 ;
        RECT 1.815 13.715 2.025 14.005 ;
        RECT 7.575 12.035 7.785 12.325 ;
        RECT 6.370 8.085 7.070 8.295 ;
        RECT 22.210 20.265 22.910 20.475 ;
        RECT 12.855 18.965 13.065 19.255 ;
        RECT 1.335 19.805 1.545 20.095 ;
        RECT 4.695 6.995 4.905 7.285 ;
        RECT 16.215 7.415 16.425 7.705 ;
        RECT 46.605 18.360 48.455 18.600 ;
        RECT 46.555 16.090 48.505 16.330 ;
        RECT 47.180 16.565 47.880 18.120 ;
        RECT 47.180 18.375 47.880 18.585 ;
        RECT 48.295 16.065 48.505 16.355 ;
        RECT 40.805 18.360 42.655 18.600 ;
        RECT 40.755 16.090 42.705 16.330 ;
        RECT 41.380 16.565 42.080 18.120 ;
        RECT 41.380 18.375 42.080 18.585 ;
        RECT 40.755 16.065 40.965 16.355 ;
        RECT 46.605 11.440 48.455 11.680 ;
        RECT 46.555 9.170 48.505 9.410 ;
        RECT 47.180 9.645 47.880 11.200 ;
        RECT 47.180 11.455 47.880 11.665 ;
        RECT 48.295 9.145 48.505 9.435 ;
        RECT 40.805 11.440 42.655 11.680 ;
        RECT 40.755 9.170 42.705 9.410 ;
        RECT 41.380 9.645 42.080 11.200 ;
        RECT 41.380 11.455 42.080 11.665 ;
        RECT 40.755 9.145 40.965 9.435 ;
        RECT 35.005 18.360 36.855 18.600 ;
        RECT 34.955 16.090 36.905 16.330 ;
        RECT 35.580 16.565 36.280 18.120 ;
        RECT 35.580 18.375 36.280 18.585 ;
        RECT 36.695 16.065 36.905 16.355 ;
        RECT 29.205 18.360 31.055 18.600 ;
        RECT 29.155 16.090 31.105 16.330 ;
        RECT 29.780 16.565 30.480 18.120 ;
        RECT 29.780 18.375 30.480 18.585 ;
        RECT 29.155 16.065 29.365 16.355 ;
        RECT 35.005 11.440 36.855 11.680 ;
        RECT 34.955 9.170 36.905 9.410 ;
        RECT 35.580 9.645 36.280 11.200 ;
        RECT 35.580 11.455 36.280 11.665 ;
        RECT 36.695 9.145 36.905 9.435 ;
        RECT 41.250 23.170 42.210 23.470 ;
        RECT 41.380 23.215 42.080 23.425 ;
        RECT 47.050 23.170 48.010 23.470 ;
        RECT 47.180 23.215 47.880 23.425 ;
        RECT 35.450 5.065 36.410 5.365 ;
        RECT 35.580 5.110 36.280 5.320 ;
        RECT 47.180 19.005 47.880 19.215 ;
        RECT 48.295 13.295 48.505 13.585 ;
        RECT 46.985 13.965 47.685 14.175 ;
        RECT 41.380 19.005 42.080 19.215 ;
        RECT 40.755 13.295 40.965 13.585 ;
        RECT 41.580 13.965 42.280 14.175 ;
        RECT 47.180 12.705 47.880 12.915 ;
        RECT 48.295 7.835 48.505 8.125 ;
        RECT 46.985 7.245 47.685 7.455 ;
        RECT 41.380 12.705 42.080 12.915 ;
        RECT 40.755 7.835 40.965 8.125 ;
        RECT 41.580 7.245 42.280 7.455 ;
        RECT 35.580 21.105 36.280 21.315 ;
        RECT 36.695 14.555 36.905 14.845 ;
        RECT 35.580 15.225 36.280 15.435 ;
        RECT 29.780 21.105 30.480 21.315 ;
        RECT 29.155 14.555 29.365 14.845 ;
        RECT 29.980 15.225 30.680 15.435 ;
        RECT 35.580 8.505 36.280 8.715 ;
        RECT 37.570 13.965 38.270 14.175 ;
        RECT 37.570 21.105 38.270 21.315 ;
        RECT 38.530 12.705 39.230 12.915 ;
        RECT 38.530 19.005 39.230 19.215 ;
        RECT 49.090 12.705 49.790 12.915 ;
        RECT 49.090 19.005 49.790 19.215 ;
        RECT 34.455 14.555 34.665 14.845 ;
        RECT 31.575 14.555 31.785 14.845 ;
        RECT 45.015 13.295 45.225 13.585 ;
        RECT 40.215 13.295 40.425 13.585 ;
        RECT 43.810 7.245 44.510 7.455 ;
        RECT 27.970 21.105 28.670 21.315 ;
        RECT 39.735 12.665 39.945 12.955 ;
        RECT 45.975 18.965 46.185 19.255 ;
        RECT 45.495 7.835 45.705 8.125 ;
        RECT 43.095 7.835 43.305 8.125 ;
      LAYER Metal2 ;
        RECT 3.000 18.345 3.700 20.095 ;
        RECT 2.380 13.715 2.580 16.320 ;
        RECT 2.820 15.185 4.275 16.730 ;
        RECT 8.800 18.345 9.500 19.255 ;
        RECT 9.920 12.035 10.120 16.320 ;
        RECT 8.225 15.185 9.680 16.730 ;
        RECT 3.000 11.425 3.700 13.375 ;
        RECT 2.380 6.995 2.580 9.400 ;
        RECT 2.820 8.045 4.275 9.810 ;
        RECT 8.800 11.425 9.500 14.635 ;
        RECT 9.920 7.415 10.120 9.400 ;
        RECT 8.225 8.045 9.680 9.810 ;
        RECT 14.600 18.345 15.300 21.355 ;
        RECT 13.980 14.555 14.180 16.320 ;
        RECT 14.420 15.185 15.875 16.730 ;
        RECT 20.400 18.345 21.100 20.515 ;
        RECT 21.520 12.455 21.720 16.320 ;
        RECT 19.825 15.185 21.280 16.730 ;
        RECT 14.600 11.425 15.300 15.475 ;
        RECT 13.980 5.735 14.180 9.400 ;
        RECT 14.420 8.045 15.875 9.810 ;
        RECT 8.800 18.965 9.500 23.420 ;
        RECT 3.000 19.805 3.700 23.420 ;
        RECT 14.600 5.115 15.300 8.335 ;
        RECT 11.650 15.185 12.350 21.355 ;
        RECT 10.690 14.345 11.390 19.255 ;
        RECT 5.410 13.085 6.110 20.095 ;
        RECT 47.180 18.380 47.880 19.255 ;
        RECT 48.300 13.295 48.500 16.355 ;
        RECT 46.605 13.925 48.060 16.765 ;
        RECT 41.380 18.380 42.080 19.255 ;
        RECT 40.760 13.295 40.960 16.355 ;
        RECT 41.200 13.925 42.655 16.765 ;
        RECT 47.180 11.460 47.880 12.955 ;
        RECT 48.300 7.835 48.500 9.435 ;
        RECT 46.605 7.205 48.060 9.845 ;
        RECT 41.380 11.460 42.080 12.955 ;
        RECT 40.760 7.835 40.960 9.435 ;
        RECT 41.200 7.205 42.655 9.845 ;
        RECT 35.580 18.380 36.280 21.355 ;
        RECT 36.700 14.555 36.900 16.355 ;
        RECT 35.005 15.185 36.460 16.765 ;
        RECT 29.780 18.380 30.480 21.355 ;
        RECT 29.160 14.555 29.360 16.355 ;
        RECT 29.600 15.185 31.055 16.765 ;
        RECT 35.580 11.460 36.280 15.475 ;
        RECT 36.700 5.735 36.900 9.435 ;
        RECT 35.005 8.465 36.460 9.845 ;
        RECT 41.380 18.965 42.080 23.420 ;
        RECT 47.180 18.965 47.880 23.420 ;
        RECT 35.580 5.115 36.280 8.755 ;
        RECT 37.570 13.925 38.270 21.355 ;
        RECT 38.530 12.665 39.230 19.255 ;
        RECT 49.090 12.665 49.790 19.255 ;
        RECT 13.340 14.555 13.540 15.275 ;
        RECT 34.460 14.555 34.660 15.275 ;
        RECT 19.100 12.455 19.300 14.425 ;
        RECT 31.580 14.135 31.780 14.855 ;
        RECT 1.820 13.295 2.020 14.015 ;
        RECT 45.020 13.295 45.220 14.015 ;
        RECT 7.580 12.035 7.780 13.165 ;
        RECT 40.220 12.875 40.420 13.595 ;
        RECT 6.370 7.840 7.070 8.540 ;
        RECT 27.970 7.840 28.670 21.310 ;
        RECT 22.210 9.100 22.910 20.470 ;
        RECT 43.810 7.250 44.510 9.800 ;
        RECT 12.860 10.355 13.060 19.255 ;
        RECT 45.500 7.835 45.700 10.645 ;
        RECT 1.340 14.975 1.540 20.095 ;
        RECT 43.100 7.835 43.300 15.265 ;
        RECT 4.700 6.995 4.900 11.905 ;
        RECT 39.740 11.615 39.940 12.955 ;
        RECT 16.220 7.415 16.420 14.005 ;
        RECT 45.980 13.715 46.180 19.255 ;
        RECT 2.425 16.530 4.275 18.085 ;
        RECT 3.000 18.345 3.700 18.545 ;
        RECT 2.380 16.030 2.580 16.320 ;
        RECT 8.225 16.530 10.075 18.085 ;
        RECT 8.800 18.345 9.500 18.545 ;
        RECT 9.920 16.030 10.120 16.320 ;
        RECT 2.425 9.610 4.275 11.165 ;
        RECT 3.000 11.425 3.700 11.625 ;
        RECT 2.380 9.110 2.580 9.400 ;
        RECT 8.225 9.610 10.075 11.165 ;
        RECT 8.800 11.425 9.500 11.625 ;
        RECT 9.920 9.110 10.120 9.400 ;
        RECT 14.025 16.530 15.875 18.085 ;
        RECT 14.600 18.345 15.300 18.545 ;
        RECT 13.980 16.030 14.180 16.320 ;
        RECT 19.825 16.530 21.675 18.085 ;
        RECT 20.400 18.345 21.100 18.545 ;
        RECT 21.520 16.030 21.720 16.320 ;
        RECT 14.025 9.610 15.875 11.165 ;
        RECT 14.600 11.425 15.300 11.625 ;
        RECT 13.980 9.110 14.180 9.400 ;
        RECT 13.980 5.735 14.180 6.025 ;
        RECT 8.800 23.220 9.500 23.420 ;
        RECT 3.000 23.220 3.700 23.420 ;
        RECT 14.600 5.115 15.300 5.315 ;
        RECT 3.000 19.850 3.700 20.050 ;
        RECT 2.380 13.715 2.580 14.005 ;
        RECT 3.195 15.230 3.895 15.430 ;
        RECT 8.800 19.010 9.500 19.210 ;
        RECT 9.920 12.035 10.120 12.325 ;
        RECT 8.600 15.230 9.300 15.430 ;
        RECT 3.000 13.130 3.700 13.330 ;
        RECT 2.380 6.995 2.580 7.285 ;
        RECT 3.195 8.090 3.895 8.290 ;
        RECT 8.800 14.390 9.500 14.590 ;
        RECT 9.920 7.415 10.120 7.705 ;
        RECT 8.600 8.090 9.300 8.290 ;
        RECT 14.600 21.110 15.300 21.310 ;
        RECT 13.980 14.555 14.180 14.845 ;
        RECT 14.600 15.230 15.300 15.430 ;
        RECT 20.400 20.270 21.100 20.470 ;
        RECT 21.520 12.455 21.720 12.745 ;
        RECT 20.200 15.230 20.900 15.430 ;
        RECT 14.600 8.090 15.300 8.290 ;
        RECT 11.650 15.230 12.350 15.430 ;
        RECT 11.650 21.110 12.350 21.310 ;
        RECT 10.690 14.390 11.390 14.590 ;
        RECT 10.690 19.010 11.390 19.210 ;
        RECT 5.410 13.130 6.110 13.330 ;
        RECT 5.410 19.850 6.110 20.050 ;
        RECT 13.340 14.555 13.540 14.845 ;
        RECT 19.100 12.455 19.300 12.745 ;
        RECT 1.820 13.715 2.020 14.005 ;
        RECT 7.580 12.035 7.780 12.325 ;
        RECT 6.370 8.090 7.070 8.290 ;
        RECT 22.210 20.270 22.910 20.470 ;
        RECT 12.860 18.965 13.060 19.255 ;
        RECT 1.340 19.805 1.540 20.095 ;
        RECT 4.700 6.995 4.900 7.285 ;
        RECT 16.220 7.415 16.420 7.705 ;
        RECT 46.605 16.565 48.455 18.120 ;
        RECT 47.180 18.380 47.880 18.580 ;
        RECT 48.300 16.065 48.500 16.355 ;
        RECT 40.805 16.565 42.655 18.120 ;
        RECT 41.380 18.380 42.080 18.580 ;
        RECT 40.760 16.065 40.960 16.355 ;
        RECT 46.605 9.645 48.455 11.200 ;
        RECT 47.180 11.460 47.880 11.660 ;
        RECT 48.300 9.145 48.500 9.435 ;
        RECT 40.805 9.645 42.655 11.200 ;
        RECT 41.380 11.460 42.080 11.660 ;
        RECT 40.760 9.145 40.960 9.435 ;
        RECT 35.005 16.565 36.855 18.120 ;
        RECT 35.580 18.380 36.280 18.580 ;
        RECT 36.700 16.065 36.900 16.355 ;
        RECT 29.205 16.565 31.055 18.120 ;
        RECT 29.780 18.380 30.480 18.580 ;
        RECT 29.160 16.065 29.360 16.355 ;
        RECT 35.005 9.645 36.855 11.200 ;
        RECT 35.580 11.460 36.280 11.660 ;
        RECT 36.700 9.145 36.900 9.435 ;
        RECT 36.700 5.735 36.900 6.025 ;
        RECT 41.380 23.220 42.080 23.420 ;
        RECT 47.180 23.220 47.880 23.420 ;
        RECT 35.580 5.115 36.280 5.315 ;
        RECT 47.180 19.010 47.880 19.210 ;
        RECT 48.300 13.295 48.500 13.585 ;
        RECT 46.985 13.970 47.685 14.170 ;
        RECT 41.380 19.010 42.080 19.210 ;
        RECT 40.760 13.295 40.960 13.585 ;
        RECT 41.580 13.970 42.280 14.170 ;
        RECT 47.180 12.710 47.880 12.910 ;
        RECT 48.300 7.835 48.500 8.125 ;
        RECT 46.985 7.250 47.685 7.450 ;
        RECT 41.380 12.710 42.080 12.910 ;
        RECT 40.760 7.835 40.960 8.125 ;
        RECT 41.580 7.250 42.280 7.450 ;
        RECT 35.580 21.110 36.280 21.310 ;
        RECT 36.700 14.555 36.900 14.845 ;
        RECT 35.580 15.230 36.280 15.430 ;
        RECT 29.780 21.110 30.480 21.310 ;
        RECT 29.160 14.555 29.360 14.845 ;
        RECT 29.980 15.230 30.680 15.430 ;
        RECT 35.580 8.510 36.280 8.710 ;
        RECT 37.570 13.970 38.270 14.170 ;
        RECT 37.570 21.110 38.270 21.310 ;
        RECT 38.530 12.710 39.230 12.910 ;
        RECT 38.530 19.010 39.230 19.210 ;
        RECT 49.090 12.710 49.790 12.910 ;
        RECT 49.090 19.010 49.790 19.210 ;
        RECT 34.460 14.555 34.660 14.845 ;
        RECT 31.580 14.555 31.780 14.845 ;
        RECT 45.020 13.295 45.220 13.585 ;
        RECT 40.220 13.295 40.420 13.585 ;
        RECT 43.810 7.250 44.510 7.450 ;
        RECT 27.970 21.110 28.670 21.310 ;
        RECT 39.740 12.665 39.940 12.955 ;
        RECT 45.980 18.965 46.180 19.255 ;
        RECT 45.500 7.835 45.700 8.125 ;
        RECT 43.100 7.835 43.300 8.125 ;
      LAYER Metal3 ;
        RECT 13.295 14.600 34.705 14.800 ;
        RECT 19.055 14.180 31.825 14.380 ;
        RECT 1.775 13.340 45.265 13.540 ;
        RECT 7.535 12.920 40.465 13.120 ;
        RECT 6.575 7.880 28.465 8.500 ;
        RECT 22.415 9.140 44.305 9.760 ;
        RECT 12.815 10.400 45.745 10.600 ;
        RECT 1.295 15.020 43.345 15.220 ;
        RECT 4.655 11.660 39.985 11.860 ;
        RECT 16.175 13.760 46.225 13.960 ;
        RECT 13.980 5.735 14.180 6.025 ;
        RECT 36.700 5.735 36.900 6.025 ;
  END
END cml_lat_dup_nx1_i0p5

END LIBRARY
