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
        RECT 3.260 12.445 3.460 13.165 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.060 12.445 8.260 13.165 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.700 11.605 16.900 12.325 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.620 10.775 18.820 11.495 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.980 20.015 10.180 20.735 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 11.605 4.420 12.325 ;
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
        RECT 13.935 12.100 16.905 12.260 ;
        RECT 18.530 10.840 21.765 11.000 ;
        RECT 1.775 12.520 3.465 12.680 ;
        RECT 7.535 12.940 10.165 13.100 ;
        RECT 14.600 7.060 15.300 7.640 ;
        RECT 3.195 14.200 12.350 14.780 ;
        RECT 11.650 20.920 15.300 21.500 ;
        RECT 3.195 7.060 9.300 7.640 ;
        RECT 20.400 18.400 22.910 18.980 ;
        RECT 14.600 11.260 20.900 11.840 ;
        RECT 8.800 13.360 13.310 13.940 ;
        RECT 8.800 20.080 13.310 20.660 ;
        RECT 3.000 11.680 7.345 12.260 ;
        RECT 3.000 20.920 5.630 21.500 ;
        RECT 1.295 7.060 2.625 7.220 ;
        RECT 9.875 7.060 10.705 7.220 ;
        RECT 25.640 6.055 50.680 6.555 ;
        RECT 25.640 21.980 50.680 22.480 ;
        RECT 25.640 0.000 26.140 22.480 ;
        RECT 50.180 0.000 50.680 22.480 ;
        RECT 39.375 13.360 42.245 13.520 ;
        RECT 46.915 12.940 48.145 13.100 ;
        RECT 27.215 15.880 28.065 16.040 ;
        RECT 32.975 15.460 35.605 15.620 ;
        RECT 40.040 7.060 40.740 7.640 ;
        RECT 28.635 14.620 38.270 15.200 ;
        RECT 37.570 20.920 40.740 21.500 ;
        RECT 28.635 8.320 34.740 8.900 ;
        RECT 44.290 20.920 46.540 21.500 ;
        RECT 40.040 12.100 46.340 12.680 ;
        RECT 34.240 13.780 39.025 14.360 ;
        RECT 34.240 20.080 37.310 20.660 ;
        RECT 28.440 12.940 31.550 13.520 ;
        RECT 28.440 19.240 31.550 19.820 ;
        RECT 26.735 8.320 28.065 8.480 ;
        RECT 35.315 7.900 36.145 8.060 ;
        RECT 2.425 17.615 4.275 17.855 ;
        RECT 2.375 15.345 4.325 15.585 ;
        RECT 3.000 15.820 3.700 17.375 ;
        RECT 3.000 17.630 3.700 17.840 ;
        RECT 2.375 15.320 2.585 15.610 ;
        RECT 8.225 17.615 10.075 17.855 ;
        RECT 8.175 15.345 10.125 15.585 ;
        RECT 8.800 15.820 9.500 17.375 ;
        RECT 8.800 17.630 9.500 17.840 ;
        RECT 9.915 15.320 10.125 15.610 ;
        RECT 2.425 10.195 4.275 10.435 ;
        RECT 2.375 7.925 4.325 8.165 ;
        RECT 3.000 8.400 3.700 9.955 ;
        RECT 3.000 10.210 3.700 10.420 ;
        RECT 2.375 7.900 2.585 8.190 ;
        RECT 8.225 10.195 10.075 10.435 ;
        RECT 8.175 7.925 10.125 8.165 ;
        RECT 8.800 8.400 9.500 9.955 ;
        RECT 8.800 10.210 9.500 10.420 ;
        RECT 9.915 7.900 10.125 8.190 ;
        RECT 14.025 17.615 15.875 17.855 ;
        RECT 13.975 15.345 15.925 15.585 ;
        RECT 14.600 15.820 15.300 17.375 ;
        RECT 14.600 17.630 15.300 17.840 ;
        RECT 13.975 15.320 14.185 15.610 ;
        RECT 19.825 17.615 21.675 17.855 ;
        RECT 19.775 15.345 21.725 15.585 ;
        RECT 20.400 15.820 21.100 17.375 ;
        RECT 20.400 17.630 21.100 17.840 ;
        RECT 21.515 15.320 21.725 15.610 ;
        RECT 14.025 10.195 15.875 10.435 ;
        RECT 13.975 7.925 15.925 8.165 ;
        RECT 14.600 8.400 15.300 9.955 ;
        RECT 14.600 10.210 15.300 10.420 ;
        RECT 13.975 7.900 14.185 8.190 ;
        RECT 8.670 23.170 9.630 23.470 ;
        RECT 8.800 23.215 9.500 23.425 ;
        RECT 2.870 23.170 3.830 23.470 ;
        RECT 3.000 23.215 3.700 23.425 ;
        RECT 14.470 5.065 15.430 5.365 ;
        RECT 14.600 5.110 15.300 5.320 ;
        RECT 3.000 21.105 3.700 21.315 ;
        RECT 2.375 12.455 2.585 12.745 ;
        RECT 3.195 14.385 3.895 14.595 ;
        RECT 8.800 20.265 9.500 20.475 ;
        RECT 9.915 12.875 10.125 13.165 ;
        RECT 8.600 14.385 9.300 14.595 ;
        RECT 3.000 11.865 3.700 12.075 ;
        RECT 2.375 6.995 2.585 7.285 ;
        RECT 3.195 7.245 3.895 7.455 ;
        RECT 8.800 13.545 9.500 13.755 ;
        RECT 9.915 6.995 10.125 7.285 ;
        RECT 8.600 7.245 9.300 7.455 ;
        RECT 14.600 21.105 15.300 21.315 ;
        RECT 13.975 12.035 14.185 12.325 ;
        RECT 14.600 11.445 15.300 11.655 ;
        RECT 20.400 18.585 21.100 18.795 ;
        RECT 21.515 10.775 21.725 11.065 ;
        RECT 20.200 11.445 20.900 11.655 ;
        RECT 14.600 7.245 15.300 7.455 ;
        RECT 11.650 14.385 12.350 14.595 ;
        RECT 11.650 21.105 12.350 21.315 ;
        RECT 12.610 13.545 13.310 13.755 ;
        RECT 12.610 20.265 13.310 20.475 ;
        RECT 4.930 11.865 5.630 12.075 ;
        RECT 4.930 21.105 5.630 21.315 ;
        RECT 16.695 12.035 16.905 12.325 ;
        RECT 18.615 10.775 18.825 11.065 ;
        RECT 3.255 12.455 3.465 12.745 ;
        RECT 8.055 12.875 8.265 13.165 ;
        RECT 9.975 20.225 10.185 20.515 ;
        RECT 4.215 11.825 4.425 12.115 ;
        RECT 16.215 12.035 16.425 12.325 ;
        RECT 19.095 10.775 19.305 11.065 ;
        RECT 1.815 12.455 2.025 12.745 ;
        RECT 7.575 12.875 7.785 13.165 ;
        RECT 5.890 7.245 6.590 7.455 ;
        RECT 22.210 18.585 22.910 18.795 ;
        RECT 10.935 13.505 11.145 13.795 ;
        RECT 7.095 11.825 7.305 12.115 ;
        RECT 1.335 6.995 1.545 7.285 ;
        RECT 10.455 6.995 10.665 7.285 ;
        RECT 27.865 18.700 29.715 18.940 ;
        RECT 27.815 16.430 29.765 16.670 ;
        RECT 28.440 16.905 29.140 18.460 ;
        RECT 28.440 18.715 29.140 18.925 ;
        RECT 27.815 16.405 28.025 16.695 ;
        RECT 33.665 18.700 35.515 18.940 ;
        RECT 33.615 16.430 35.565 16.670 ;
        RECT 34.240 16.905 34.940 18.460 ;
        RECT 34.240 18.715 34.940 18.925 ;
        RECT 35.355 16.405 35.565 16.695 ;
        RECT 27.865 11.590 29.715 11.830 ;
        RECT 27.815 9.320 29.765 9.560 ;
        RECT 28.440 9.795 29.140 11.350 ;
        RECT 28.440 11.605 29.140 11.815 ;
        RECT 27.815 9.295 28.025 9.585 ;
        RECT 33.665 11.590 35.515 11.830 ;
        RECT 33.615 9.320 35.565 9.560 ;
        RECT 34.240 9.795 34.940 11.350 ;
        RECT 34.240 11.605 34.940 11.815 ;
        RECT 35.355 9.295 35.565 9.585 ;
        RECT 39.465 18.700 41.315 18.940 ;
        RECT 39.415 16.430 41.365 16.670 ;
        RECT 40.040 16.905 40.740 18.460 ;
        RECT 40.040 18.715 40.740 18.925 ;
        RECT 39.415 16.405 39.625 16.695 ;
        RECT 45.265 18.700 47.115 18.940 ;
        RECT 45.215 16.430 47.165 16.670 ;
        RECT 45.840 16.905 46.540 18.460 ;
        RECT 45.840 18.715 46.540 18.925 ;
        RECT 46.955 16.405 47.165 16.695 ;
        RECT 39.465 11.590 41.315 11.830 ;
        RECT 39.415 9.320 41.365 9.560 ;
        RECT 40.040 9.795 40.740 11.350 ;
        RECT 40.040 11.605 40.740 11.815 ;
        RECT 39.415 9.295 39.625 9.585 ;
        RECT 34.110 23.170 35.070 23.470 ;
        RECT 34.240 23.215 34.940 23.425 ;
        RECT 28.310 23.170 29.270 23.470 ;
        RECT 28.440 23.215 29.140 23.425 ;
        RECT 39.910 5.065 40.870 5.365 ;
        RECT 40.040 5.110 40.740 5.320 ;
        RECT 28.440 19.425 29.140 19.635 ;
        RECT 27.815 15.815 28.025 16.105 ;
        RECT 28.635 14.805 29.335 15.015 ;
        RECT 34.240 20.265 34.940 20.475 ;
        RECT 35.355 15.395 35.565 15.685 ;
        RECT 34.040 14.805 34.740 15.015 ;
        RECT 28.440 13.125 29.140 13.335 ;
        RECT 27.815 8.255 28.025 8.545 ;
        RECT 28.635 8.505 29.335 8.715 ;
        RECT 34.240 13.965 34.940 14.175 ;
        RECT 35.355 7.835 35.565 8.125 ;
        RECT 34.040 8.505 34.740 8.715 ;
        RECT 40.040 21.105 40.740 21.315 ;
        RECT 39.415 13.295 39.625 13.585 ;
        RECT 40.040 12.285 40.740 12.495 ;
        RECT 45.840 21.105 46.540 21.315 ;
        RECT 46.955 12.875 47.165 13.165 ;
        RECT 45.640 12.285 46.340 12.495 ;
        RECT 40.040 7.245 40.740 7.455 ;
        RECT 37.570 14.805 38.270 15.015 ;
        RECT 37.570 21.105 38.270 21.315 ;
        RECT 36.610 13.965 37.310 14.175 ;
        RECT 36.610 20.265 37.310 20.475 ;
        RECT 30.850 13.125 31.550 13.335 ;
        RECT 30.850 19.425 31.550 19.635 ;
        RECT 41.655 13.295 41.865 13.585 ;
        RECT 47.895 12.875 48.105 13.165 ;
        RECT 27.255 15.815 27.465 16.105 ;
        RECT 33.015 15.395 33.225 15.685 ;
        RECT 31.810 8.505 32.510 8.715 ;
        RECT 44.290 21.105 44.990 21.315 ;
        RECT 38.775 13.925 38.985 14.215 ;
        RECT 30.135 19.385 30.345 19.675 ;
        RECT 26.775 8.255 26.985 8.545 ;
        RECT 35.895 7.835 36.105 8.125 ;
      LAYER Metal2 ;
        RECT 3.000 17.635 3.700 21.355 ;
        RECT 2.380 12.455 2.580 15.610 ;
        RECT 2.820 14.345 4.275 16.020 ;
        RECT 8.800 17.635 9.500 20.515 ;
        RECT 9.920 12.875 10.120 15.610 ;
        RECT 8.225 14.345 9.680 16.020 ;
        RECT 3.000 10.215 3.700 12.115 ;
        RECT 2.380 6.995 2.580 8.190 ;
        RECT 2.820 7.205 4.275 8.600 ;
        RECT 8.800 10.215 9.500 13.795 ;
        RECT 9.920 6.995 10.120 8.190 ;
        RECT 8.225 7.205 9.680 8.600 ;
        RECT 14.600 17.635 15.300 21.355 ;
        RECT 13.980 12.035 14.180 15.610 ;
        RECT 14.420 11.405 15.875 16.020 ;
        RECT 20.400 17.635 21.100 18.835 ;
        RECT 21.520 10.775 21.720 15.610 ;
        RECT 19.825 11.405 21.280 16.020 ;
        RECT 14.600 10.215 15.300 11.695 ;
        RECT 13.980 5.735 14.180 8.190 ;
        RECT 14.420 7.205 15.875 8.600 ;
        RECT 8.800 20.225 9.500 23.420 ;
        RECT 3.000 21.065 3.700 23.420 ;
        RECT 14.600 5.115 15.300 7.495 ;
        RECT 11.650 14.345 12.350 21.355 ;
        RECT 12.610 13.505 13.310 20.515 ;
        RECT 4.930 11.825 5.630 21.355 ;
        RECT 28.440 18.720 29.140 19.675 ;
        RECT 27.820 15.815 28.020 16.695 ;
        RECT 28.260 14.765 29.715 17.105 ;
        RECT 34.240 18.720 34.940 20.515 ;
        RECT 35.360 15.395 35.560 16.695 ;
        RECT 33.665 14.765 35.120 17.105 ;
        RECT 28.440 11.610 29.140 13.375 ;
        RECT 27.820 8.255 28.020 9.585 ;
        RECT 28.260 8.465 29.715 9.995 ;
        RECT 34.240 11.610 34.940 14.215 ;
        RECT 35.360 7.835 35.560 9.585 ;
        RECT 33.665 8.465 35.120 9.995 ;
        RECT 40.040 18.720 40.740 21.355 ;
        RECT 39.420 13.295 39.620 16.695 ;
        RECT 39.860 12.245 41.315 17.105 ;
        RECT 45.840 18.720 46.540 21.355 ;
        RECT 46.960 12.875 47.160 16.695 ;
        RECT 45.265 12.245 46.720 17.105 ;
        RECT 40.040 11.610 40.740 12.535 ;
        RECT 39.420 5.735 39.620 9.585 ;
        RECT 39.860 7.205 41.315 9.995 ;
        RECT 34.240 20.225 34.940 23.420 ;
        RECT 28.440 19.385 29.140 23.420 ;
        RECT 40.040 5.115 40.740 7.495 ;
        RECT 37.570 14.765 38.270 21.355 ;
        RECT 36.610 13.925 37.310 20.515 ;
        RECT 30.850 13.085 31.550 19.675 ;
        RECT 16.220 12.035 16.420 12.755 ;
        RECT 41.660 12.455 41.860 13.585 ;
        RECT 19.100 10.775 19.300 13.165 ;
        RECT 47.900 12.875 48.100 13.595 ;
        RECT 1.820 12.455 2.020 16.105 ;
        RECT 27.260 15.815 27.460 16.535 ;
        RECT 7.580 12.875 7.780 14.425 ;
        RECT 33.020 14.135 33.220 15.685 ;
        RECT 5.890 7.250 6.590 21.560 ;
        RECT 44.290 20.860 44.990 21.560 ;
        RECT 22.210 9.100 22.910 18.790 ;
        RECT 31.810 8.510 32.510 9.800 ;
        RECT 10.940 8.255 11.140 13.795 ;
        RECT 26.780 8.255 26.980 8.975 ;
        RECT 7.100 10.355 7.300 12.115 ;
        RECT 35.900 7.835 36.100 10.645 ;
        RECT 1.340 6.995 1.540 13.585 ;
        RECT 38.780 13.295 38.980 14.215 ;
        RECT 10.460 6.995 10.660 14.005 ;
        RECT 30.140 13.715 30.340 19.675 ;
        RECT 2.425 15.820 4.275 17.375 ;
        RECT 3.000 17.635 3.700 17.835 ;
        RECT 2.380 15.320 2.580 15.610 ;
        RECT 8.225 15.820 10.075 17.375 ;
        RECT 8.800 17.635 9.500 17.835 ;
        RECT 9.920 15.320 10.120 15.610 ;
        RECT 2.425 8.400 4.275 9.955 ;
        RECT 3.000 10.215 3.700 10.415 ;
        RECT 2.380 7.900 2.580 8.190 ;
        RECT 8.225 8.400 10.075 9.955 ;
        RECT 8.800 10.215 9.500 10.415 ;
        RECT 9.920 7.900 10.120 8.190 ;
        RECT 14.025 15.820 15.875 17.375 ;
        RECT 14.600 17.635 15.300 17.835 ;
        RECT 13.980 15.320 14.180 15.610 ;
        RECT 19.825 15.820 21.675 17.375 ;
        RECT 20.400 17.635 21.100 17.835 ;
        RECT 21.520 15.320 21.720 15.610 ;
        RECT 14.025 8.400 15.875 9.955 ;
        RECT 14.600 10.215 15.300 10.415 ;
        RECT 13.980 7.900 14.180 8.190 ;
        RECT 13.980 5.735 14.180 6.025 ;
        RECT 8.800 23.220 9.500 23.420 ;
        RECT 3.000 23.220 3.700 23.420 ;
        RECT 14.600 5.115 15.300 5.315 ;
        RECT 3.000 21.110 3.700 21.310 ;
        RECT 2.380 12.455 2.580 12.745 ;
        RECT 3.195 14.390 3.895 14.590 ;
        RECT 8.800 20.270 9.500 20.470 ;
        RECT 9.920 12.875 10.120 13.165 ;
        RECT 8.600 14.390 9.300 14.590 ;
        RECT 3.000 11.870 3.700 12.070 ;
        RECT 2.380 6.995 2.580 7.285 ;
        RECT 3.195 7.250 3.895 7.450 ;
        RECT 8.800 13.550 9.500 13.750 ;
        RECT 9.920 6.995 10.120 7.285 ;
        RECT 8.600 7.250 9.300 7.450 ;
        RECT 14.600 21.110 15.300 21.310 ;
        RECT 13.980 12.035 14.180 12.325 ;
        RECT 14.600 11.450 15.300 11.650 ;
        RECT 20.400 18.590 21.100 18.790 ;
        RECT 21.520 10.775 21.720 11.065 ;
        RECT 20.200 11.450 20.900 11.650 ;
        RECT 14.600 7.250 15.300 7.450 ;
        RECT 11.650 14.390 12.350 14.590 ;
        RECT 11.650 21.110 12.350 21.310 ;
        RECT 12.610 13.550 13.310 13.750 ;
        RECT 12.610 20.270 13.310 20.470 ;
        RECT 4.930 11.870 5.630 12.070 ;
        RECT 4.930 21.110 5.630 21.310 ;
        RECT 16.220 12.035 16.420 12.325 ;
        RECT 19.100 10.775 19.300 11.065 ;
        RECT 1.820 12.455 2.020 12.745 ;
        RECT 7.580 12.875 7.780 13.165 ;
        RECT 5.890 7.250 6.590 7.450 ;
        RECT 22.210 18.590 22.910 18.790 ;
        RECT 10.940 13.505 11.140 13.795 ;
        RECT 7.100 11.825 7.300 12.115 ;
        RECT 1.340 6.995 1.540 7.285 ;
        RECT 10.460 6.995 10.660 7.285 ;
        RECT 27.865 16.905 29.715 18.460 ;
        RECT 28.440 18.720 29.140 18.920 ;
        RECT 27.820 16.405 28.020 16.695 ;
        RECT 33.665 16.905 35.515 18.460 ;
        RECT 34.240 18.720 34.940 18.920 ;
        RECT 35.360 16.405 35.560 16.695 ;
        RECT 27.865 9.795 29.715 11.350 ;
        RECT 28.440 11.610 29.140 11.810 ;
        RECT 27.820 9.295 28.020 9.585 ;
        RECT 33.665 9.795 35.515 11.350 ;
        RECT 34.240 11.610 34.940 11.810 ;
        RECT 35.360 9.295 35.560 9.585 ;
        RECT 39.465 16.905 41.315 18.460 ;
        RECT 40.040 18.720 40.740 18.920 ;
        RECT 39.420 16.405 39.620 16.695 ;
        RECT 45.265 16.905 47.115 18.460 ;
        RECT 45.840 18.720 46.540 18.920 ;
        RECT 46.960 16.405 47.160 16.695 ;
        RECT 39.465 9.795 41.315 11.350 ;
        RECT 40.040 11.610 40.740 11.810 ;
        RECT 39.420 9.295 39.620 9.585 ;
        RECT 39.420 5.735 39.620 6.025 ;
        RECT 34.240 23.220 34.940 23.420 ;
        RECT 28.440 23.220 29.140 23.420 ;
        RECT 40.040 5.115 40.740 5.315 ;
        RECT 28.440 19.430 29.140 19.630 ;
        RECT 27.820 15.815 28.020 16.105 ;
        RECT 28.635 14.810 29.335 15.010 ;
        RECT 34.240 20.270 34.940 20.470 ;
        RECT 35.360 15.395 35.560 15.685 ;
        RECT 34.040 14.810 34.740 15.010 ;
        RECT 28.440 13.130 29.140 13.330 ;
        RECT 27.820 8.255 28.020 8.545 ;
        RECT 28.635 8.510 29.335 8.710 ;
        RECT 34.240 13.970 34.940 14.170 ;
        RECT 35.360 7.835 35.560 8.125 ;
        RECT 34.040 8.510 34.740 8.710 ;
        RECT 40.040 21.110 40.740 21.310 ;
        RECT 39.420 13.295 39.620 13.585 ;
        RECT 40.040 12.290 40.740 12.490 ;
        RECT 45.840 21.110 46.540 21.310 ;
        RECT 46.960 12.875 47.160 13.165 ;
        RECT 45.640 12.290 46.340 12.490 ;
        RECT 40.040 7.250 40.740 7.450 ;
        RECT 37.570 14.810 38.270 15.010 ;
        RECT 37.570 21.110 38.270 21.310 ;
        RECT 36.610 13.970 37.310 14.170 ;
        RECT 36.610 20.270 37.310 20.470 ;
        RECT 30.850 13.130 31.550 13.330 ;
        RECT 30.850 19.430 31.550 19.630 ;
        RECT 41.660 13.295 41.860 13.585 ;
        RECT 47.900 12.875 48.100 13.165 ;
        RECT 27.260 15.815 27.460 16.105 ;
        RECT 33.020 15.395 33.220 15.685 ;
        RECT 31.810 8.510 32.510 8.710 ;
        RECT 44.290 21.110 44.990 21.310 ;
        RECT 38.780 13.925 38.980 14.215 ;
        RECT 30.140 19.385 30.340 19.675 ;
        RECT 26.780 8.255 26.980 8.545 ;
        RECT 35.900 7.835 36.100 8.125 ;
      LAYER Metal3 ;
        RECT 16.175 12.500 41.905 12.700 ;
        RECT 19.055 12.920 48.145 13.120 ;
        RECT 1.775 15.860 27.505 16.060 ;
        RECT 7.535 14.180 33.265 14.380 ;
        RECT 6.095 20.900 44.785 21.520 ;
        RECT 22.415 9.140 32.305 9.760 ;
        RECT 10.895 8.300 27.025 8.500 ;
        RECT 7.055 10.400 36.145 10.600 ;
        RECT 1.295 13.340 39.025 13.540 ;
        RECT 10.415 13.760 30.385 13.960 ;
        RECT 13.980 5.735 14.180 6.025 ;
        RECT 39.420 5.735 39.620 6.025 ;
  END
END cml_lat_dup_nx1_i0p5

END LIBRARY
