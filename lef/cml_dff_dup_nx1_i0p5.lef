# written by gleam-gen from the plan of cml_dff_dup_nx1_i0p5
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_dff_dup_nx1_i0p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_dff_dup_nx1_i0p5 0 0 ;
  SIZE 101.760 BY 26.880 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.260 14.555 3.460 15.275 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.060 13.195 8.260 14.015 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.620 12.035 18.820 12.755 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 12.035 13.540 12.755 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 60.860 12.865 61.060 13.585 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.100 19.595 55.300 20.315 ;
    END
  END Q_N
  PIN VBT
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.780 101.760 5.980 ;
    END
  END VBT
  PIN GND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 25.380 101.760 26.880 ;
    END
  END GND
  PIN VEE
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 101.760 1.500 ;
    END
  END VEE
  OBS
      LAYER Metal1 ;
        RECT 0.200 6.055 25.240 6.555 ;
        RECT 0.200 21.980 25.240 22.480 ;
        RECT 0.200 0.000 0.700 22.480 ;
        RECT 24.740 0.000 25.240 22.480 ;
        RECT 13.335 12.100 16.465 12.260 ;
        RECT 18.615 12.100 21.765 12.260 ;
        RECT 2.335 14.620 5.425 14.780 ;
        RECT 7.535 13.360 10.165 13.520 ;
        RECT 14.600 8.320 15.300 8.900 ;
        RECT 3.195 15.460 13.310 16.040 ;
        RECT 12.610 20.080 15.300 20.660 ;
        RECT 3.195 7.480 9.300 8.060 ;
        RECT 20.400 20.920 22.910 21.500 ;
        RECT 14.600 12.520 20.900 13.100 ;
        RECT 8.800 12.520 12.350 13.100 ;
        RECT 8.800 19.240 12.350 19.820 ;
        RECT 1.090 13.780 5.905 14.360 ;
        RECT 1.090 19.240 3.700 19.820 ;
        RECT 2.335 8.320 4.945 8.480 ;
        RECT 9.875 7.060 10.705 7.220 ;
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
        RECT 51.080 6.055 76.120 6.555 ;
        RECT 51.080 21.980 76.120 22.480 ;
        RECT 51.080 0.000 51.580 22.480 ;
        RECT 75.620 0.000 76.120 22.480 ;
        RECT 64.815 15.460 67.345 15.620 ;
        RECT 69.935 15.040 72.645 15.200 ;
        RECT 52.175 12.100 53.505 12.260 ;
        RECT 60.755 14.620 61.585 14.780 ;
        RECT 65.480 7.900 66.180 8.480 ;
        RECT 54.075 15.040 64.190 15.620 ;
        RECT 63.490 18.820 66.180 19.400 ;
        RECT 54.075 7.480 60.180 8.060 ;
        RECT 71.280 18.820 73.790 19.400 ;
        RECT 65.480 13.780 71.780 14.360 ;
        RECT 59.680 12.940 63.230 13.520 ;
        RECT 59.680 19.660 63.230 20.240 ;
        RECT 53.880 12.520 57.070 13.100 ;
        RECT 53.880 19.660 56.990 20.240 ;
        RECT 52.655 8.740 53.510 8.900 ;
        RECT 58.415 7.060 61.045 7.220 ;
        RECT 76.520 6.055 101.560 6.555 ;
        RECT 76.520 21.980 101.560 22.480 ;
        RECT 101.060 0.000 101.560 22.480 ;
        RECT 76.520 0.000 77.020 22.480 ;
        RECT 85.295 14.620 87.825 14.780 ;
        RECT 79.995 14.620 82.705 14.780 ;
        RECT 95.855 13.360 99.425 13.520 ;
        RECT 91.055 13.360 91.885 13.520 ;
        RECT 86.460 8.320 87.160 8.900 ;
        RECT 88.450 13.780 98.565 14.360 ;
        RECT 86.460 20.920 89.150 21.500 ;
        RECT 92.460 7.060 98.565 7.640 ;
        RECT 78.850 20.920 81.360 21.500 ;
        RECT 80.860 15.040 87.160 15.620 ;
        RECT 89.410 12.520 92.960 13.100 ;
        RECT 89.410 18.820 92.960 19.400 ;
        RECT 98.060 12.520 100.670 13.100 ;
        RECT 96.815 18.820 100.670 19.400 ;
        RECT 96.260 7.900 99.425 8.060 ;
        RECT 91.595 7.900 94.225 8.060 ;
        RECT 2.425 18.555 4.275 18.795 ;
        RECT 2.375 16.285 4.325 16.525 ;
        RECT 3.000 16.760 3.700 18.315 ;
        RECT 3.000 18.570 3.700 18.780 ;
        RECT 2.375 16.260 2.585 16.550 ;
        RECT 8.225 18.555 10.075 18.795 ;
        RECT 8.175 16.285 10.125 16.525 ;
        RECT 8.800 16.760 9.500 18.315 ;
        RECT 8.800 18.570 9.500 18.780 ;
        RECT 9.915 16.260 10.125 16.550 ;
        RECT 2.425 11.615 4.275 11.855 ;
        RECT 2.375 9.345 4.325 9.585 ;
        RECT 3.000 9.820 3.700 11.375 ;
        RECT 3.000 11.630 3.700 11.840 ;
        RECT 2.375 9.320 2.585 9.610 ;
        RECT 8.225 11.615 10.075 11.855 ;
        RECT 8.175 9.345 10.125 9.585 ;
        RECT 8.800 9.820 9.500 11.375 ;
        RECT 8.800 11.630 9.500 11.840 ;
        RECT 9.915 9.320 10.125 9.610 ;
        RECT 14.025 18.555 15.875 18.795 ;
        RECT 13.975 16.285 15.925 16.525 ;
        RECT 14.600 16.760 15.300 18.315 ;
        RECT 14.600 18.570 15.300 18.780 ;
        RECT 13.975 16.260 14.185 16.550 ;
        RECT 19.825 18.555 21.675 18.795 ;
        RECT 19.775 16.285 21.725 16.525 ;
        RECT 20.400 16.760 21.100 18.315 ;
        RECT 20.400 18.570 21.100 18.780 ;
        RECT 21.515 16.260 21.725 16.550 ;
        RECT 14.025 11.615 15.875 11.855 ;
        RECT 13.975 9.345 15.925 9.585 ;
        RECT 14.600 9.820 15.300 11.375 ;
        RECT 14.600 11.630 15.300 11.840 ;
        RECT 13.975 9.320 14.185 9.610 ;
        RECT 8.670 23.170 9.630 23.470 ;
        RECT 8.800 23.215 9.500 23.425 ;
        RECT 2.870 23.170 3.830 23.470 ;
        RECT 3.000 23.215 3.700 23.425 ;
        RECT 14.470 5.065 15.430 5.365 ;
        RECT 14.600 5.110 15.300 5.320 ;
        RECT 3.000 19.425 3.700 19.635 ;
        RECT 2.375 14.555 2.585 14.845 ;
        RECT 3.195 15.645 3.895 15.855 ;
        RECT 8.800 19.425 9.500 19.635 ;
        RECT 9.915 13.295 10.125 13.585 ;
        RECT 8.600 15.645 9.300 15.855 ;
        RECT 3.000 13.965 3.700 14.175 ;
        RECT 2.375 8.255 2.585 8.545 ;
        RECT 3.195 7.665 3.895 7.875 ;
        RECT 8.800 12.705 9.500 12.915 ;
        RECT 9.915 6.995 10.125 7.285 ;
        RECT 8.600 7.665 9.300 7.875 ;
        RECT 14.600 20.265 15.300 20.475 ;
        RECT 13.975 12.035 14.185 12.325 ;
        RECT 14.600 12.705 15.300 12.915 ;
        RECT 20.400 21.105 21.100 21.315 ;
        RECT 21.515 12.035 21.725 12.325 ;
        RECT 20.200 12.705 20.900 12.915 ;
        RECT 14.600 8.505 15.300 8.715 ;
        RECT 12.610 15.645 13.310 15.855 ;
        RECT 12.610 20.265 13.310 20.475 ;
        RECT 11.650 12.705 12.350 12.915 ;
        RECT 11.650 19.425 12.350 19.635 ;
        RECT 1.090 13.965 1.790 14.175 ;
        RECT 1.090 19.425 1.790 19.635 ;
        RECT 13.335 12.035 13.545 12.325 ;
        RECT 18.615 12.035 18.825 12.325 ;
        RECT 3.255 14.555 3.465 14.845 ;
        RECT 8.055 13.295 8.265 13.585 ;
        RECT 16.215 12.035 16.425 12.325 ;
        RECT 19.095 12.035 19.305 12.325 ;
        RECT 5.175 14.555 5.385 14.845 ;
        RECT 7.575 13.295 7.785 13.585 ;
        RECT 6.370 7.665 7.070 7.875 ;
        RECT 22.210 21.105 22.910 21.315 ;
        RECT 10.935 12.665 11.145 12.955 ;
        RECT 5.655 13.925 5.865 14.215 ;
        RECT 4.695 8.255 4.905 8.545 ;
        RECT 10.455 6.995 10.665 7.285 ;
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
        RECT 53.305 18.360 55.155 18.600 ;
        RECT 53.255 16.090 55.205 16.330 ;
        RECT 53.880 16.565 54.580 18.120 ;
        RECT 53.880 18.375 54.580 18.585 ;
        RECT 53.255 16.065 53.465 16.355 ;
        RECT 59.105 18.360 60.955 18.600 ;
        RECT 59.055 16.090 61.005 16.330 ;
        RECT 59.680 16.565 60.380 18.120 ;
        RECT 59.680 18.375 60.380 18.585 ;
        RECT 60.795 16.065 61.005 16.355 ;
        RECT 53.305 11.440 55.155 11.680 ;
        RECT 53.255 9.170 55.205 9.410 ;
        RECT 53.880 9.645 54.580 11.200 ;
        RECT 53.880 11.455 54.580 11.665 ;
        RECT 53.255 9.145 53.465 9.435 ;
        RECT 59.105 11.440 60.955 11.680 ;
        RECT 59.055 9.170 61.005 9.410 ;
        RECT 59.680 9.645 60.380 11.200 ;
        RECT 59.680 11.455 60.380 11.665 ;
        RECT 60.795 9.145 61.005 9.435 ;
        RECT 64.905 18.360 66.755 18.600 ;
        RECT 64.855 16.090 66.805 16.330 ;
        RECT 65.480 16.565 66.180 18.120 ;
        RECT 65.480 18.375 66.180 18.585 ;
        RECT 64.855 16.065 65.065 16.355 ;
        RECT 70.705 18.360 72.555 18.600 ;
        RECT 70.655 16.090 72.605 16.330 ;
        RECT 71.280 16.565 71.980 18.120 ;
        RECT 71.280 18.375 71.980 18.585 ;
        RECT 72.395 16.065 72.605 16.355 ;
        RECT 64.905 11.440 66.755 11.680 ;
        RECT 64.855 9.170 66.805 9.410 ;
        RECT 65.480 9.645 66.180 11.200 ;
        RECT 65.480 11.455 66.180 11.665 ;
        RECT 64.855 9.145 65.065 9.435 ;
        RECT 59.550 23.170 60.510 23.470 ;
        RECT 59.680 23.215 60.380 23.425 ;
        RECT 53.750 23.170 54.710 23.470 ;
        RECT 53.880 23.215 54.580 23.425 ;
        RECT 65.350 5.065 66.310 5.365 ;
        RECT 65.480 5.110 66.180 5.320 ;
        RECT 53.880 19.845 54.580 20.055 ;
        RECT 53.255 12.035 53.465 12.325 ;
        RECT 54.075 15.225 54.775 15.435 ;
        RECT 59.680 19.845 60.380 20.055 ;
        RECT 60.795 14.555 61.005 14.845 ;
        RECT 59.480 15.225 60.180 15.435 ;
        RECT 53.880 12.705 54.580 12.915 ;
        RECT 53.255 8.675 53.465 8.965 ;
        RECT 54.075 7.665 54.775 7.875 ;
        RECT 59.680 13.125 60.380 13.335 ;
        RECT 60.795 6.995 61.005 7.285 ;
        RECT 59.480 7.665 60.180 7.875 ;
        RECT 65.480 19.005 66.180 19.215 ;
        RECT 64.855 15.395 65.065 15.685 ;
        RECT 65.480 13.965 66.180 14.175 ;
        RECT 71.280 19.005 71.980 19.215 ;
        RECT 72.395 14.975 72.605 15.265 ;
        RECT 71.080 13.965 71.780 14.175 ;
        RECT 65.480 8.085 66.180 8.295 ;
        RECT 63.490 15.225 64.190 15.435 ;
        RECT 63.490 19.005 64.190 19.215 ;
        RECT 62.530 13.125 63.230 13.335 ;
        RECT 62.530 19.845 63.230 20.055 ;
        RECT 56.290 12.705 56.990 12.915 ;
        RECT 56.290 19.845 56.990 20.055 ;
        RECT 60.855 13.085 61.065 13.375 ;
        RECT 55.095 19.805 55.305 20.095 ;
        RECT 67.095 15.395 67.305 15.685 ;
        RECT 69.975 14.975 70.185 15.265 ;
        RECT 52.215 12.035 52.425 12.325 ;
        RECT 61.335 14.555 61.545 14.845 ;
        RECT 57.250 7.665 57.950 7.875 ;
        RECT 73.090 19.005 73.790 19.215 ;
        RECT 61.815 13.085 62.025 13.375 ;
        RECT 55.575 12.665 55.785 12.955 ;
        RECT 52.695 8.675 52.905 8.965 ;
        RECT 58.455 6.995 58.665 7.285 ;
        RECT 97.485 18.360 99.335 18.600 ;
        RECT 97.435 16.090 99.385 16.330 ;
        RECT 98.060 16.565 98.760 18.120 ;
        RECT 98.060 18.375 98.760 18.585 ;
        RECT 99.175 16.065 99.385 16.355 ;
        RECT 91.685 18.360 93.535 18.600 ;
        RECT 91.635 16.090 93.585 16.330 ;
        RECT 92.260 16.565 92.960 18.120 ;
        RECT 92.260 18.375 92.960 18.585 ;
        RECT 91.635 16.065 91.845 16.355 ;
        RECT 97.485 11.440 99.335 11.680 ;
        RECT 97.435 9.170 99.385 9.410 ;
        RECT 98.060 9.645 98.760 11.200 ;
        RECT 98.060 11.455 98.760 11.665 ;
        RECT 99.175 9.145 99.385 9.435 ;
        RECT 91.685 11.440 93.535 11.680 ;
        RECT 91.635 9.170 93.585 9.410 ;
        RECT 92.260 9.645 92.960 11.200 ;
        RECT 92.260 11.455 92.960 11.665 ;
        RECT 91.635 9.145 91.845 9.435 ;
        RECT 85.885 18.360 87.735 18.600 ;
        RECT 85.835 16.090 87.785 16.330 ;
        RECT 86.460 16.565 87.160 18.120 ;
        RECT 86.460 18.375 87.160 18.585 ;
        RECT 87.575 16.065 87.785 16.355 ;
        RECT 80.085 18.360 81.935 18.600 ;
        RECT 80.035 16.090 81.985 16.330 ;
        RECT 80.660 16.565 81.360 18.120 ;
        RECT 80.660 18.375 81.360 18.585 ;
        RECT 80.035 16.065 80.245 16.355 ;
        RECT 85.885 11.440 87.735 11.680 ;
        RECT 85.835 9.170 87.785 9.410 ;
        RECT 86.460 9.645 87.160 11.200 ;
        RECT 86.460 11.455 87.160 11.665 ;
        RECT 87.575 9.145 87.785 9.435 ;
        RECT 92.130 23.170 93.090 23.470 ;
        RECT 92.260 23.215 92.960 23.425 ;
        RECT 97.930 23.170 98.890 23.470 ;
        RECT 98.060 23.215 98.760 23.425 ;
        RECT 86.330 5.065 87.290 5.365 ;
        RECT 86.460 5.110 87.160 5.320 ;
        RECT 98.060 19.005 98.760 19.215 ;
        RECT 99.175 13.295 99.385 13.585 ;
        RECT 97.865 13.965 98.565 14.175 ;
        RECT 92.260 19.005 92.960 19.215 ;
        RECT 91.635 13.295 91.845 13.585 ;
        RECT 92.460 13.965 93.160 14.175 ;
        RECT 98.060 12.705 98.760 12.915 ;
        RECT 99.175 7.835 99.385 8.125 ;
        RECT 97.865 7.245 98.565 7.455 ;
        RECT 92.260 12.705 92.960 12.915 ;
        RECT 91.635 7.835 91.845 8.125 ;
        RECT 92.460 7.245 93.160 7.455 ;
        RECT 86.460 21.105 87.160 21.315 ;
        RECT 87.575 14.555 87.785 14.845 ;
        RECT 86.460 15.225 87.160 15.435 ;
        RECT 80.660 21.105 81.360 21.315 ;
        RECT 80.035 14.555 80.245 14.845 ;
        RECT 80.860 15.225 81.560 15.435 ;
        RECT 86.460 8.505 87.160 8.715 ;
        RECT 88.450 13.965 89.150 14.175 ;
        RECT 88.450 21.105 89.150 21.315 ;
        RECT 89.410 12.705 90.110 12.915 ;
        RECT 89.410 19.005 90.110 19.215 ;
        RECT 99.970 12.705 100.670 12.915 ;
        RECT 99.970 19.005 100.670 19.215 ;
        RECT 85.335 14.555 85.545 14.845 ;
        RECT 82.455 14.555 82.665 14.845 ;
        RECT 95.895 13.295 96.105 13.585 ;
        RECT 91.095 13.295 91.305 13.585 ;
        RECT 94.690 7.245 95.390 7.455 ;
        RECT 78.850 21.105 79.550 21.315 ;
        RECT 90.615 12.665 90.825 12.955 ;
        RECT 96.855 18.965 97.065 19.255 ;
        RECT 96.375 7.835 96.585 8.125 ;
        RECT 93.975 7.835 94.185 8.125 ;
      LAYER Metal2 ;
        RECT 3.000 18.575 3.700 19.675 ;
        RECT 2.380 14.555 2.580 16.550 ;
        RECT 2.820 15.605 4.275 16.960 ;
        RECT 8.800 18.575 9.500 19.675 ;
        RECT 9.920 13.295 10.120 16.550 ;
        RECT 8.225 15.605 9.680 16.960 ;
        RECT 3.000 11.635 3.700 14.215 ;
        RECT 2.380 8.255 2.580 9.610 ;
        RECT 2.820 7.625 4.275 10.020 ;
        RECT 8.800 11.635 9.500 12.955 ;
        RECT 9.920 6.995 10.120 9.610 ;
        RECT 8.225 7.625 9.680 10.020 ;
        RECT 14.600 18.575 15.300 20.515 ;
        RECT 13.980 12.035 14.180 16.550 ;
        RECT 14.420 12.665 15.875 16.960 ;
        RECT 20.400 18.575 21.100 21.355 ;
        RECT 21.520 12.035 21.720 16.550 ;
        RECT 19.825 12.665 21.280 16.960 ;
        RECT 14.600 11.635 15.300 12.955 ;
        RECT 13.980 5.735 14.180 9.610 ;
        RECT 14.420 8.465 15.875 10.020 ;
        RECT 8.800 19.385 9.500 23.420 ;
        RECT 3.000 19.385 3.700 23.420 ;
        RECT 14.600 5.115 15.300 8.755 ;
        RECT 12.610 15.605 13.310 20.515 ;
        RECT 11.650 12.665 12.350 19.675 ;
        RECT 1.090 13.925 1.790 19.675 ;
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
        RECT 53.880 18.380 54.580 20.095 ;
        RECT 53.260 12.035 53.460 16.355 ;
        RECT 53.700 15.185 55.155 16.765 ;
        RECT 59.680 18.380 60.380 20.095 ;
        RECT 60.800 14.555 61.000 16.355 ;
        RECT 59.105 15.185 60.560 16.765 ;
        RECT 53.880 11.460 54.580 12.955 ;
        RECT 53.260 8.675 53.460 9.435 ;
        RECT 53.700 7.625 55.155 9.845 ;
        RECT 59.680 11.460 60.380 13.375 ;
        RECT 60.800 6.995 61.000 9.435 ;
        RECT 59.105 7.625 60.560 9.845 ;
        RECT 65.480 18.380 66.180 19.255 ;
        RECT 64.860 15.395 65.060 16.355 ;
        RECT 65.300 13.925 66.755 16.765 ;
        RECT 71.280 18.380 71.980 19.255 ;
        RECT 72.400 14.975 72.600 16.355 ;
        RECT 70.705 13.925 72.160 16.765 ;
        RECT 65.480 11.460 66.180 14.215 ;
        RECT 64.860 5.735 65.060 9.435 ;
        RECT 65.300 8.045 66.755 9.845 ;
        RECT 59.680 19.805 60.380 23.420 ;
        RECT 53.880 19.805 54.580 23.420 ;
        RECT 65.480 5.115 66.180 8.335 ;
        RECT 63.490 15.185 64.190 19.255 ;
        RECT 62.530 13.085 63.230 20.095 ;
        RECT 56.290 12.665 56.990 20.095 ;
        RECT 98.060 18.380 98.760 19.255 ;
        RECT 99.180 13.295 99.380 16.355 ;
        RECT 97.485 13.925 98.940 16.765 ;
        RECT 92.260 18.380 92.960 19.255 ;
        RECT 91.640 13.295 91.840 16.355 ;
        RECT 92.080 13.925 93.535 16.765 ;
        RECT 98.060 11.460 98.760 12.955 ;
        RECT 99.180 7.835 99.380 9.435 ;
        RECT 97.485 7.205 98.940 9.845 ;
        RECT 92.260 11.460 92.960 12.955 ;
        RECT 91.640 7.835 91.840 9.435 ;
        RECT 92.080 7.205 93.535 9.845 ;
        RECT 86.460 18.380 87.160 21.355 ;
        RECT 87.580 14.555 87.780 16.355 ;
        RECT 85.885 15.185 87.340 16.765 ;
        RECT 80.660 18.380 81.360 21.355 ;
        RECT 80.040 14.555 80.240 16.355 ;
        RECT 80.480 15.185 81.935 16.765 ;
        RECT 86.460 11.460 87.160 15.475 ;
        RECT 87.580 5.735 87.780 9.435 ;
        RECT 85.885 8.465 87.340 9.845 ;
        RECT 92.260 18.965 92.960 23.420 ;
        RECT 98.060 18.965 98.760 23.420 ;
        RECT 86.460 5.115 87.160 8.755 ;
        RECT 88.450 13.925 89.150 21.355 ;
        RECT 89.410 12.665 90.110 19.255 ;
        RECT 99.970 12.665 100.670 19.255 ;
        RECT 16.220 12.035 16.420 15.265 ;
        RECT 34.460 14.555 34.660 15.275 ;
        RECT 69.980 14.975 70.180 15.695 ;
        RECT 82.460 14.555 82.660 15.275 ;
        RECT 19.100 11.615 19.300 12.335 ;
        RECT 31.580 11.615 31.780 14.845 ;
        RECT 67.100 11.615 67.300 15.685 ;
        RECT 85.340 11.615 85.540 14.845 ;
        RECT 5.180 12.875 5.380 14.845 ;
        RECT 45.020 12.875 45.220 13.595 ;
        RECT 7.580 13.295 7.780 14.425 ;
        RECT 40.220 13.295 40.420 14.425 ;
        RECT 6.370 7.670 7.070 8.960 ;
        RECT 27.970 8.260 28.670 21.310 ;
        RECT 22.210 9.520 22.910 21.310 ;
        RECT 43.810 7.250 44.510 10.220 ;
        RECT 10.940 7.415 11.140 12.955 ;
        RECT 45.500 7.415 45.700 8.135 ;
        RECT 52.220 7.415 52.420 12.325 ;
        RECT 95.900 7.415 96.100 13.585 ;
        RECT 5.660 11.195 5.860 14.215 ;
        RECT 43.100 7.835 43.300 11.485 ;
        RECT 61.340 11.195 61.540 14.845 ;
        RECT 91.100 11.195 91.300 13.585 ;
        RECT 4.700 8.255 4.900 11.065 ;
        RECT 39.740 10.775 39.940 12.955 ;
        RECT 10.460 6.575 10.660 7.295 ;
        RECT 45.980 6.575 46.180 19.255 ;
        RECT 57.250 7.670 57.950 21.140 ;
        RECT 78.850 20.440 79.550 21.310 ;
        RECT 73.090 12.460 73.790 19.210 ;
        RECT 94.690 7.250 95.390 13.160 ;
        RECT 61.820 13.085 62.020 14.005 ;
        RECT 96.380 7.835 96.580 14.005 ;
        RECT 55.580 10.355 55.780 12.955 ;
        RECT 93.980 7.835 94.180 10.645 ;
        RECT 52.700 8.255 52.900 8.975 ;
        RECT 90.620 8.255 90.820 12.955 ;
        RECT 58.460 6.575 58.660 7.295 ;
        RECT 96.860 6.575 97.060 19.255 ;
        RECT 2.425 16.760 4.275 18.315 ;
        RECT 3.000 18.575 3.700 18.775 ;
        RECT 2.380 16.260 2.580 16.550 ;
        RECT 8.225 16.760 10.075 18.315 ;
        RECT 8.800 18.575 9.500 18.775 ;
        RECT 9.920 16.260 10.120 16.550 ;
        RECT 2.425 9.820 4.275 11.375 ;
        RECT 3.000 11.635 3.700 11.835 ;
        RECT 2.380 9.320 2.580 9.610 ;
        RECT 8.225 9.820 10.075 11.375 ;
        RECT 8.800 11.635 9.500 11.835 ;
        RECT 9.920 9.320 10.120 9.610 ;
        RECT 14.025 16.760 15.875 18.315 ;
        RECT 14.600 18.575 15.300 18.775 ;
        RECT 13.980 16.260 14.180 16.550 ;
        RECT 19.825 16.760 21.675 18.315 ;
        RECT 20.400 18.575 21.100 18.775 ;
        RECT 21.520 16.260 21.720 16.550 ;
        RECT 14.025 9.820 15.875 11.375 ;
        RECT 14.600 11.635 15.300 11.835 ;
        RECT 13.980 9.320 14.180 9.610 ;
        RECT 13.980 5.735 14.180 6.025 ;
        RECT 8.800 23.220 9.500 23.420 ;
        RECT 3.000 23.220 3.700 23.420 ;
        RECT 14.600 5.115 15.300 5.315 ;
        RECT 3.000 19.430 3.700 19.630 ;
        RECT 2.380 14.555 2.580 14.845 ;
        RECT 3.195 15.650 3.895 15.850 ;
        RECT 8.800 19.430 9.500 19.630 ;
        RECT 9.920 13.295 10.120 13.585 ;
        RECT 8.600 15.650 9.300 15.850 ;
        RECT 3.000 13.970 3.700 14.170 ;
        RECT 2.380 8.255 2.580 8.545 ;
        RECT 3.195 7.670 3.895 7.870 ;
        RECT 8.800 12.710 9.500 12.910 ;
        RECT 9.920 6.995 10.120 7.285 ;
        RECT 8.600 7.670 9.300 7.870 ;
        RECT 14.600 20.270 15.300 20.470 ;
        RECT 13.980 12.035 14.180 12.325 ;
        RECT 14.600 12.710 15.300 12.910 ;
        RECT 20.400 21.110 21.100 21.310 ;
        RECT 21.520 12.035 21.720 12.325 ;
        RECT 20.200 12.710 20.900 12.910 ;
        RECT 14.600 8.510 15.300 8.710 ;
        RECT 12.610 15.650 13.310 15.850 ;
        RECT 12.610 20.270 13.310 20.470 ;
        RECT 11.650 12.710 12.350 12.910 ;
        RECT 11.650 19.430 12.350 19.630 ;
        RECT 1.090 13.970 1.790 14.170 ;
        RECT 1.090 19.430 1.790 19.630 ;
        RECT 16.220 12.035 16.420 12.325 ;
        RECT 19.100 12.035 19.300 12.325 ;
        RECT 5.180 14.555 5.380 14.845 ;
        RECT 7.580 13.295 7.780 13.585 ;
        RECT 6.370 7.670 7.070 7.870 ;
        RECT 22.210 21.110 22.910 21.310 ;
        RECT 10.940 12.665 11.140 12.955 ;
        RECT 5.660 13.925 5.860 14.215 ;
        RECT 4.700 8.255 4.900 8.545 ;
        RECT 10.460 6.995 10.660 7.285 ;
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
        RECT 53.305 16.565 55.155 18.120 ;
        RECT 53.880 18.380 54.580 18.580 ;
        RECT 53.260 16.065 53.460 16.355 ;
        RECT 59.105 16.565 60.955 18.120 ;
        RECT 59.680 18.380 60.380 18.580 ;
        RECT 60.800 16.065 61.000 16.355 ;
        RECT 53.305 9.645 55.155 11.200 ;
        RECT 53.880 11.460 54.580 11.660 ;
        RECT 53.260 9.145 53.460 9.435 ;
        RECT 59.105 9.645 60.955 11.200 ;
        RECT 59.680 11.460 60.380 11.660 ;
        RECT 60.800 9.145 61.000 9.435 ;
        RECT 64.905 16.565 66.755 18.120 ;
        RECT 65.480 18.380 66.180 18.580 ;
        RECT 64.860 16.065 65.060 16.355 ;
        RECT 70.705 16.565 72.555 18.120 ;
        RECT 71.280 18.380 71.980 18.580 ;
        RECT 72.400 16.065 72.600 16.355 ;
        RECT 64.905 9.645 66.755 11.200 ;
        RECT 65.480 11.460 66.180 11.660 ;
        RECT 64.860 9.145 65.060 9.435 ;
        RECT 64.860 5.735 65.060 6.025 ;
        RECT 59.680 23.220 60.380 23.420 ;
        RECT 53.880 23.220 54.580 23.420 ;
        RECT 65.480 5.115 66.180 5.315 ;
        RECT 53.880 19.850 54.580 20.050 ;
        RECT 53.260 12.035 53.460 12.325 ;
        RECT 54.075 15.230 54.775 15.430 ;
        RECT 59.680 19.850 60.380 20.050 ;
        RECT 60.800 14.555 61.000 14.845 ;
        RECT 59.480 15.230 60.180 15.430 ;
        RECT 53.880 12.710 54.580 12.910 ;
        RECT 53.260 8.675 53.460 8.965 ;
        RECT 54.075 7.670 54.775 7.870 ;
        RECT 59.680 13.130 60.380 13.330 ;
        RECT 60.800 6.995 61.000 7.285 ;
        RECT 59.480 7.670 60.180 7.870 ;
        RECT 65.480 19.010 66.180 19.210 ;
        RECT 64.860 15.395 65.060 15.685 ;
        RECT 65.480 13.970 66.180 14.170 ;
        RECT 71.280 19.010 71.980 19.210 ;
        RECT 72.400 14.975 72.600 15.265 ;
        RECT 71.080 13.970 71.780 14.170 ;
        RECT 65.480 8.090 66.180 8.290 ;
        RECT 63.490 15.230 64.190 15.430 ;
        RECT 63.490 19.010 64.190 19.210 ;
        RECT 62.530 13.130 63.230 13.330 ;
        RECT 62.530 19.850 63.230 20.050 ;
        RECT 56.290 12.710 56.990 12.910 ;
        RECT 56.290 19.850 56.990 20.050 ;
        RECT 67.100 15.395 67.300 15.685 ;
        RECT 69.980 14.975 70.180 15.265 ;
        RECT 52.220 12.035 52.420 12.325 ;
        RECT 61.340 14.555 61.540 14.845 ;
        RECT 57.250 7.670 57.950 7.870 ;
        RECT 73.090 19.010 73.790 19.210 ;
        RECT 61.820 13.085 62.020 13.375 ;
        RECT 55.580 12.665 55.780 12.955 ;
        RECT 52.700 8.675 52.900 8.965 ;
        RECT 58.460 6.995 58.660 7.285 ;
        RECT 97.485 16.565 99.335 18.120 ;
        RECT 98.060 18.380 98.760 18.580 ;
        RECT 99.180 16.065 99.380 16.355 ;
        RECT 91.685 16.565 93.535 18.120 ;
        RECT 92.260 18.380 92.960 18.580 ;
        RECT 91.640 16.065 91.840 16.355 ;
        RECT 97.485 9.645 99.335 11.200 ;
        RECT 98.060 11.460 98.760 11.660 ;
        RECT 99.180 9.145 99.380 9.435 ;
        RECT 91.685 9.645 93.535 11.200 ;
        RECT 92.260 11.460 92.960 11.660 ;
        RECT 91.640 9.145 91.840 9.435 ;
        RECT 85.885 16.565 87.735 18.120 ;
        RECT 86.460 18.380 87.160 18.580 ;
        RECT 87.580 16.065 87.780 16.355 ;
        RECT 80.085 16.565 81.935 18.120 ;
        RECT 80.660 18.380 81.360 18.580 ;
        RECT 80.040 16.065 80.240 16.355 ;
        RECT 85.885 9.645 87.735 11.200 ;
        RECT 86.460 11.460 87.160 11.660 ;
        RECT 87.580 9.145 87.780 9.435 ;
        RECT 87.580 5.735 87.780 6.025 ;
        RECT 92.260 23.220 92.960 23.420 ;
        RECT 98.060 23.220 98.760 23.420 ;
        RECT 86.460 5.115 87.160 5.315 ;
        RECT 98.060 19.010 98.760 19.210 ;
        RECT 99.180 13.295 99.380 13.585 ;
        RECT 97.865 13.970 98.565 14.170 ;
        RECT 92.260 19.010 92.960 19.210 ;
        RECT 91.640 13.295 91.840 13.585 ;
        RECT 92.460 13.970 93.160 14.170 ;
        RECT 98.060 12.710 98.760 12.910 ;
        RECT 99.180 7.835 99.380 8.125 ;
        RECT 97.865 7.250 98.565 7.450 ;
        RECT 92.260 12.710 92.960 12.910 ;
        RECT 91.640 7.835 91.840 8.125 ;
        RECT 92.460 7.250 93.160 7.450 ;
        RECT 86.460 21.110 87.160 21.310 ;
        RECT 87.580 14.555 87.780 14.845 ;
        RECT 86.460 15.230 87.160 15.430 ;
        RECT 80.660 21.110 81.360 21.310 ;
        RECT 80.040 14.555 80.240 14.845 ;
        RECT 80.860 15.230 81.560 15.430 ;
        RECT 86.460 8.510 87.160 8.710 ;
        RECT 88.450 13.970 89.150 14.170 ;
        RECT 88.450 21.110 89.150 21.310 ;
        RECT 89.410 12.710 90.110 12.910 ;
        RECT 89.410 19.010 90.110 19.210 ;
        RECT 99.970 12.710 100.670 12.910 ;
        RECT 99.970 19.010 100.670 19.210 ;
        RECT 85.340 14.555 85.540 14.845 ;
        RECT 82.460 14.555 82.660 14.845 ;
        RECT 95.900 13.295 96.100 13.585 ;
        RECT 91.100 13.295 91.300 13.585 ;
        RECT 94.690 7.250 95.390 7.450 ;
        RECT 78.850 21.110 79.550 21.310 ;
        RECT 90.620 12.665 90.820 12.955 ;
        RECT 96.860 18.965 97.060 19.255 ;
        RECT 96.380 7.835 96.580 8.125 ;
        RECT 93.980 7.835 94.180 8.125 ;
      LAYER Metal3 ;
        RECT 16.175 15.020 82.705 15.220 ;
        RECT 19.055 11.660 85.585 11.860 ;
        RECT 5.135 12.920 45.265 13.120 ;
        RECT 7.535 14.180 40.465 14.380 ;
        RECT 6.575 8.300 28.465 8.920 ;
        RECT 22.415 9.560 44.305 10.180 ;
        RECT 10.895 7.460 96.145 7.660 ;
        RECT 5.615 11.240 91.345 11.440 ;
        RECT 4.655 10.820 39.985 11.020 ;
        RECT 10.415 6.620 46.225 6.820 ;
        RECT 57.455 20.480 79.345 21.100 ;
        RECT 73.295 12.500 95.185 13.120 ;
        RECT 61.775 13.760 96.625 13.960 ;
        RECT 55.535 10.400 94.225 10.600 ;
        RECT 52.655 8.300 90.865 8.500 ;
        RECT 58.415 6.620 97.105 6.820 ;
        RECT 13.980 5.735 14.180 6.025 ;
        RECT 36.700 5.735 36.900 6.025 ;
        RECT 64.860 5.735 65.060 6.025 ;
        RECT 87.580 5.735 87.780 6.025 ;
  END
END cml_dff_dup_nx1_i0p5

END LIBRARY
