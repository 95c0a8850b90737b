# written by gleam-gen from the plan of cml_dff_dup_nx1_i1p5
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_dff_dup_nx1_i1p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_dff_dup_nx1_i1p5 0 0 ;
  SIZE 101.760 BY 26.880 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.260 12.875 3.460 13.595 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.660 15.220 17.860 16.525 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.460 12.865 22.660 13.585 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.220 15.385 16.420 16.105 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 62.780 20.015 62.980 21.760 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.060 20.240 56.260 21.985 ;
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
        RECT 0.200 4.340 25.240 4.840 ;
        RECT 0.200 22.755 25.240 23.255 ;
        RECT 0.200 0.000 0.700 23.255 ;
        RECT 24.740 0.000 25.240 23.255 ;
        RECT 13.935 15.880 17.425 16.040 ;
        RECT 21.475 13.360 23.185 13.520 ;
        RECT 2.335 12.940 4.945 13.100 ;
        RECT 9.875 16.300 17.865 16.460 ;
        RECT 15.000 5.800 15.290 7.640 ;
        RECT 3.400 13.780 13.105 15.620 ;
        RECT 12.815 19.660 15.095 21.500 ;
        RECT 3.400 5.380 9.095 7.220 ;
        RECT 19.055 19.660 20.895 21.500 ;
        RECT 14.920 13.780 20.695 15.620 ;
        RECT 9.005 11.680 11.665 13.520 ;
        RECT 7.535 19.660 11.665 21.500 ;
        RECT 1.295 10.840 7.345 12.680 ;
        RECT 1.295 19.660 3.495 21.500 ;
        RECT 2.335 7.480 5.425 7.640 ;
        RECT 9.875 7.480 10.705 7.640 ;
        RECT 25.640 4.340 50.680 4.840 ;
        RECT 25.640 22.755 50.680 23.255 ;
        RECT 50.180 0.000 50.680 23.255 ;
        RECT 25.640 0.000 26.140 23.255 ;
        RECT 33.455 15.040 36.945 15.200 ;
        RECT 28.175 15.040 29.405 15.200 ;
        RECT 48.255 12.940 49.585 13.100 ;
        RECT 34.415 14.620 41.005 14.780 ;
        RECT 35.590 5.800 35.880 7.640 ;
        RECT 41.785 13.360 47.480 15.200 ;
        RECT 35.785 18.400 43.825 20.240 ;
        RECT 37.775 5.800 47.480 7.640 ;
        RECT 29.985 18.400 31.825 20.240 ;
        RECT 30.185 12.100 35.960 13.940 ;
        RECT 39.215 11.260 41.875 13.100 ;
        RECT 39.215 20.500 41.875 22.340 ;
        RECT 44.975 10.840 47.675 12.680 ;
        RECT 43.930 20.500 47.675 22.340 ;
        RECT 48.255 7.060 49.105 7.220 ;
        RECT 33.935 5.380 41.005 5.540 ;
        RECT 51.080 4.340 76.120 4.840 ;
        RECT 51.080 22.755 76.120 23.255 ;
        RECT 51.080 0.000 51.580 23.255 ;
        RECT 75.620 0.000 76.120 23.255 ;
        RECT 64.815 16.720 67.345 16.880 ;
        RECT 72.355 16.300 74.065 16.460 ;
        RECT 53.215 16.720 55.825 16.880 ;
        RECT 57.935 16.300 61.045 16.460 ;
        RECT 65.880 7.060 66.170 8.900 ;
        RECT 54.280 14.200 68.305 16.040 ;
        RECT 65.685 20.080 68.305 21.920 ;
        RECT 54.280 7.060 63.985 8.900 ;
        RECT 69.935 20.080 71.775 21.920 ;
        RECT 65.800 12.100 71.575 13.940 ;
        RECT 58.415 12.100 62.105 13.940 ;
        RECT 59.885 20.080 62.985 21.920 ;
        RECT 52.175 12.100 56.785 13.940 ;
        RECT 52.175 20.080 56.265 21.920 ;
        RECT 53.215 6.220 57.265 6.380 ;
        RECT 57.455 6.640 61.045 6.800 ;
        RECT 76.520 4.340 101.560 4.840 ;
        RECT 76.520 22.755 101.560 23.255 ;
        RECT 101.060 0.000 101.560 23.255 ;
        RECT 76.520 0.000 77.020 23.255 ;
        RECT 84.335 15.040 87.825 15.200 ;
        RECT 79.055 15.040 80.285 15.200 ;
        RECT 99.135 12.940 100.465 13.100 ;
        RECT 85.295 14.620 91.885 14.780 ;
        RECT 86.470 5.800 86.760 7.640 ;
        RECT 92.665 13.360 98.360 15.200 ;
        RECT 86.665 18.400 94.705 20.240 ;
        RECT 88.655 5.800 98.360 7.640 ;
        RECT 80.865 18.400 82.705 20.240 ;
        RECT 81.065 12.100 86.840 13.940 ;
        RECT 90.095 11.260 92.755 13.100 ;
        RECT 90.095 20.500 92.755 22.340 ;
        RECT 95.855 10.840 98.555 12.680 ;
        RECT 94.810 20.500 98.555 22.340 ;
        RECT 99.135 7.060 99.985 7.220 ;
        RECT 84.815 5.380 91.885 5.540 ;
        RECT 2.425 19.200 4.275 19.440 ;
        RECT 2.375 16.930 4.325 17.170 ;
        RECT 3.000 17.405 3.700 18.960 ;
        RECT 2.590 19.215 4.110 19.425 ;
        RECT 2.375 16.905 2.585 17.195 ;
        RECT 8.225 19.200 10.075 19.440 ;
        RECT 8.175 16.930 10.125 17.170 ;
        RECT 8.800 17.405 9.500 18.960 ;
        RECT 8.390 19.215 9.910 19.425 ;
        RECT 9.915 16.905 10.125 17.195 ;
        RECT 2.425 10.180 4.275 10.420 ;
        RECT 2.375 7.910 4.325 8.150 ;
        RECT 3.000 8.385 3.700 9.940 ;
        RECT 2.590 10.195 4.110 10.405 ;
        RECT 2.375 7.885 2.585 8.175 ;
        RECT 8.225 10.180 10.075 10.420 ;
        RECT 8.175 7.910 10.125 8.150 ;
        RECT 8.800 8.385 9.500 9.940 ;
        RECT 8.390 10.195 9.910 10.405 ;
        RECT 9.915 7.885 10.125 8.175 ;
        RECT 14.025 19.200 15.875 19.440 ;
        RECT 13.975 16.930 15.925 17.170 ;
        RECT 14.600 17.405 15.300 18.960 ;
        RECT 14.190 19.215 15.710 19.425 ;
        RECT 13.975 16.905 14.185 17.195 ;
        RECT 19.825 19.200 21.675 19.440 ;
        RECT 19.775 16.930 21.725 17.170 ;
        RECT 20.400 17.405 21.100 18.960 ;
        RECT 19.990 19.215 21.510 19.425 ;
        RECT 21.515 16.905 21.725 17.195 ;
        RECT 14.025 10.180 15.875 10.420 ;
        RECT 13.975 7.910 15.925 8.150 ;
        RECT 14.600 8.385 15.300 9.940 ;
        RECT 14.190 10.195 15.710 10.405 ;
        RECT 13.975 7.885 14.185 8.175 ;
        RECT 8.170 23.945 10.130 24.245 ;
        RECT 8.390 23.990 9.910 24.200 ;
        RECT 2.370 23.945 4.330 24.245 ;
        RECT 2.590 23.990 4.110 24.200 ;
        RECT 14.200 3.350 16.160 3.650 ;
        RECT 14.420 3.395 15.940 3.605 ;
        RECT 3.245 19.820 3.455 21.340 ;
        RECT 2.375 12.875 2.585 13.165 ;
        RECT 3.440 13.940 3.650 15.460 ;
        RECT 9.045 19.820 9.255 21.340 ;
        RECT 9.915 16.235 10.125 16.525 ;
        RECT 8.845 13.940 9.055 15.460 ;
        RECT 3.245 11.000 3.455 12.520 ;
        RECT 2.375 7.415 2.585 7.705 ;
        RECT 3.440 5.540 3.650 7.060 ;
        RECT 9.045 11.840 9.255 13.360 ;
        RECT 9.915 7.415 10.125 7.705 ;
        RECT 8.845 5.540 9.055 7.060 ;
        RECT 14.845 19.820 15.055 21.340 ;
        RECT 13.975 15.815 14.185 16.105 ;
        RECT 14.960 13.940 15.170 15.460 ;
        RECT 20.645 19.820 20.855 21.340 ;
        RECT 21.515 13.295 21.725 13.585 ;
        RECT 20.445 13.940 20.655 15.460 ;
        RECT 15.040 5.960 15.250 7.480 ;
        RECT 12.855 13.940 13.065 15.460 ;
        RECT 12.855 19.820 13.065 21.340 ;
        RECT 11.415 11.840 11.625 13.360 ;
        RECT 11.415 19.820 11.625 21.340 ;
        RECT 1.335 11.000 1.545 12.520 ;
        RECT 1.335 19.820 1.545 21.340 ;
        RECT 16.215 15.815 16.425 16.105 ;
        RECT 22.455 13.295 22.665 13.585 ;
        RECT 3.255 12.875 3.465 13.165 ;
        RECT 17.655 16.235 17.865 16.525 ;
        RECT 17.175 15.815 17.385 16.105 ;
        RECT 22.935 13.295 23.145 13.585 ;
        RECT 4.695 12.875 4.905 13.165 ;
        RECT 16.695 16.235 16.905 16.525 ;
        RECT 6.135 5.540 6.345 7.060 ;
        RECT 19.095 19.820 19.305 21.340 ;
        RECT 7.575 19.820 7.785 21.340 ;
        RECT 7.095 11.000 7.305 12.520 ;
        RECT 5.175 7.415 5.385 7.705 ;
        RECT 10.455 7.415 10.665 7.705 ;
        RECT 46.605 17.940 48.455 18.180 ;
        RECT 46.555 15.670 48.505 15.910 ;
        RECT 47.180 16.145 47.880 17.700 ;
        RECT 46.770 17.955 48.290 18.165 ;
        RECT 48.295 15.645 48.505 15.935 ;
        RECT 40.805 17.940 42.655 18.180 ;
        RECT 40.755 15.670 42.705 15.910 ;
        RECT 41.380 16.145 42.080 17.700 ;
        RECT 40.970 17.955 42.490 18.165 ;
        RECT 40.755 15.645 40.965 15.935 ;
        RECT 46.605 10.155 48.455 10.395 ;
        RECT 46.555 7.885 48.505 8.125 ;
        RECT 47.180 8.360 47.880 9.915 ;
        RECT 46.770 10.170 48.290 10.380 ;
        RECT 48.295 7.860 48.505 8.150 ;
        RECT 40.805 10.155 42.655 10.395 ;
        RECT 40.755 7.885 42.705 8.125 ;
        RECT 41.380 8.360 42.080 9.915 ;
        RECT 40.970 10.170 42.490 10.380 ;
        RECT 40.755 7.860 40.965 8.150 ;
        RECT 35.005 17.940 36.855 18.180 ;
        RECT 34.955 15.670 36.905 15.910 ;
        RECT 35.580 16.145 36.280 17.700 ;
        RECT 35.170 17.955 36.690 18.165 ;
        RECT 36.695 15.645 36.905 15.935 ;
        RECT 29.205 17.940 31.055 18.180 ;
        RECT 29.155 15.670 31.105 15.910 ;
        RECT 29.780 16.145 30.480 17.700 ;
        RECT 29.370 17.955 30.890 18.165 ;
        RECT 29.155 15.645 29.365 15.935 ;
        RECT 35.005 10.155 36.855 10.395 ;
        RECT 34.955 7.885 36.905 8.125 ;
        RECT 35.580 8.360 36.280 9.915 ;
        RECT 35.170 10.170 36.690 10.380 ;
        RECT 36.695 7.860 36.905 8.150 ;
        RECT 40.750 23.945 42.710 24.245 ;
        RECT 40.970 23.990 42.490 24.200 ;
        RECT 46.550 23.945 48.510 24.245 ;
        RECT 46.770 23.990 48.290 24.200 ;
        RECT 34.720 3.350 36.680 3.650 ;
        RECT 34.940 3.395 36.460 3.605 ;
        RECT 47.425 20.660 47.635 22.180 ;
        RECT 48.295 12.875 48.505 13.165 ;
        RECT 47.230 13.520 47.440 15.040 ;
        RECT 41.625 20.660 41.835 22.180 ;
        RECT 40.755 14.555 40.965 14.845 ;
        RECT 41.825 13.520 42.035 15.040 ;
        RECT 47.425 11.000 47.635 12.520 ;
        RECT 48.295 6.995 48.505 7.285 ;
        RECT 47.230 5.960 47.440 7.480 ;
        RECT 41.625 11.420 41.835 12.940 ;
        RECT 40.755 5.315 40.965 5.605 ;
        RECT 41.825 5.960 42.035 7.480 ;
        RECT 35.825 18.560 36.035 20.080 ;
        RECT 36.695 14.975 36.905 15.265 ;
        RECT 35.710 12.260 35.920 13.780 ;
        RECT 30.025 18.560 30.235 20.080 ;
        RECT 29.155 14.975 29.365 15.265 ;
        RECT 30.225 12.260 30.435 13.780 ;
        RECT 35.630 5.960 35.840 7.480 ;
        RECT 43.575 13.520 43.785 15.040 ;
        RECT 43.575 18.560 43.785 20.080 ;
        RECT 39.255 11.420 39.465 12.940 ;
        RECT 39.255 20.660 39.465 22.180 ;
        RECT 45.015 11.000 45.225 12.520 ;
        RECT 45.015 20.660 45.225 22.180 ;
        RECT 33.495 14.975 33.705 15.265 ;
        RECT 28.215 14.975 28.425 15.265 ;
        RECT 49.335 12.875 49.545 13.165 ;
        RECT 34.455 14.555 34.665 14.845 ;
        RECT 37.815 5.960 38.025 7.480 ;
        RECT 31.575 18.560 31.785 20.080 ;
        RECT 40.215 20.660 40.425 22.180 ;
        RECT 45.975 11.000 46.185 12.520 ;
        RECT 48.855 6.995 49.065 7.285 ;
        RECT 33.975 5.315 34.185 5.605 ;
        RECT 53.305 19.420 55.155 19.660 ;
        RECT 53.255 17.150 55.205 17.390 ;
        RECT 53.880 17.625 54.580 19.180 ;
        RECT 53.470 19.435 54.990 19.645 ;
        RECT 53.255 17.125 53.465 17.415 ;
        RECT 59.105 19.420 60.955 19.660 ;
        RECT 59.055 17.150 61.005 17.390 ;
        RECT 59.680 17.625 60.380 19.180 ;
        RECT 59.270 19.435 60.790 19.645 ;
        RECT 60.795 17.125 61.005 17.415 ;
        RECT 53.305 11.640 55.155 11.880 ;
        RECT 53.255 9.370 55.205 9.610 ;
        RECT 53.880 9.845 54.580 11.400 ;
        RECT 53.470 11.655 54.990 11.865 ;
        RECT 53.255 9.345 53.465 9.635 ;
        RECT 59.105 11.640 60.955 11.880 ;
        RECT 59.055 9.370 61.005 9.610 ;
        RECT 59.680 9.845 60.380 11.400 ;
        RECT 59.270 11.655 60.790 11.865 ;
        RECT 60.795 9.345 61.005 9.635 ;
        RECT 64.905 19.420 66.755 19.660 ;
        RECT 64.855 17.150 66.805 17.390 ;
        RECT 65.480 17.625 66.180 19.180 ;
        RECT 65.070 19.435 66.590 19.645 ;
        RECT 64.855 17.125 65.065 17.415 ;
        RECT 70.705 19.420 72.555 19.660 ;
        RECT 70.655 17.150 72.605 17.390 ;
        RECT 71.280 17.625 71.980 19.180 ;
        RECT 70.870 19.435 72.390 19.645 ;
        RECT 72.395 17.125 72.605 17.415 ;
        RECT 64.905 11.640 66.755 11.880 ;
        RECT 64.855 9.370 66.805 9.610 ;
        RECT 65.480 9.845 66.180 11.400 ;
        RECT 65.070 11.655 66.590 11.865 ;
        RECT 64.855 9.345 65.065 9.635 ;
        RECT 59.050 23.945 61.010 24.245 ;
        RECT 59.270 23.990 60.790 24.200 ;
        RECT 53.250 23.945 55.210 24.245 ;
        RECT 53.470 23.990 54.990 24.200 ;
        RECT 65.080 3.350 67.040 3.650 ;
        RECT 65.300 3.395 66.820 3.605 ;
        RECT 54.125 20.240 54.335 21.760 ;
        RECT 53.255 16.655 53.465 16.945 ;
        RECT 54.320 14.360 54.530 15.880 ;
        RECT 59.925 20.240 60.135 21.760 ;
        RECT 60.795 16.235 61.005 16.525 ;
        RECT 59.725 14.360 59.935 15.880 ;
        RECT 54.125 12.260 54.335 13.780 ;
        RECT 53.255 6.155 53.465 6.445 ;
        RECT 54.320 7.220 54.530 8.740 ;
        RECT 59.925 12.260 60.135 13.780 ;
        RECT 60.795 6.575 61.005 6.865 ;
        RECT 59.725 7.220 59.935 8.740 ;
        RECT 65.725 20.240 65.935 21.760 ;
        RECT 64.855 16.655 65.065 16.945 ;
        RECT 65.840 12.260 66.050 13.780 ;
        RECT 71.525 20.240 71.735 21.760 ;
        RECT 72.395 16.235 72.605 16.525 ;
        RECT 71.325 12.260 71.535 13.780 ;
        RECT 65.920 7.220 66.130 8.740 ;
        RECT 68.055 14.360 68.265 15.880 ;
        RECT 68.055 20.240 68.265 21.760 ;
        RECT 61.815 12.260 62.025 13.780 ;
        RECT 61.815 20.240 62.025 21.760 ;
        RECT 52.215 12.260 52.425 13.780 ;
        RECT 52.215 20.240 52.425 21.760 ;
        RECT 62.775 20.240 62.985 21.760 ;
        RECT 56.055 20.240 56.265 21.760 ;
        RECT 67.095 16.655 67.305 16.945 ;
        RECT 73.815 16.235 74.025 16.525 ;
        RECT 55.575 16.655 55.785 16.945 ;
        RECT 57.975 16.235 58.185 16.525 ;
        RECT 63.735 7.220 63.945 8.740 ;
        RECT 69.975 20.240 70.185 21.760 ;
        RECT 58.455 12.260 58.665 13.780 ;
        RECT 56.535 12.260 56.745 13.780 ;
        RECT 57.015 6.155 57.225 6.445 ;
        RECT 57.495 6.575 57.705 6.865 ;
        RECT 97.485 17.940 99.335 18.180 ;
        RECT 97.435 15.670 99.385 15.910 ;
        RECT 98.060 16.145 98.760 17.700 ;
        RECT 97.650 17.955 99.170 18.165 ;
        RECT 99.175 15.645 99.385 15.935 ;
        RECT 91.685 17.940 93.535 18.180 ;
        RECT 91.635 15.670 93.585 15.910 ;
        RECT 92.260 16.145 92.960 17.700 ;
        RECT 91.850 17.955 93.370 18.165 ;
        RECT 91.635 15.645 91.845 15.935 ;
        RECT 97.485 10.155 99.335 10.395 ;
        RECT 97.435 7.885 99.385 8.125 ;
        RECT 98.060 8.360 98.760 9.915 ;
        RECT 97.650 10.170 99.170 10.380 ;
        RECT 99.175 7.860 99.385 8.150 ;
        RECT 91.685 10.155 93.535 10.395 ;
        RECT 91.635 7.885 93.585 8.125 ;
        RECT 92.260 8.360 92.960 9.915 ;
        RECT 91.850 10.170 93.370 10.380 ;
        RECT 91.635 7.860 91.845 8.150 ;
        RECT 85.885 17.940 87.735 18.180 ;
        RECT 85.835 15.670 87.785 15.910 ;
        RECT 86.460 16.145 87.160 17.700 ;
        RECT 86.050 17.955 87.570 18.165 ;
        RECT 87.575 15.645 87.785 15.935 ;
        RECT 80.085 17.940 81.935 18.180 ;
        RECT 80.035 15.670 81.985 15.910 ;
        RECT 80.660 16.145 81.360 17.700 ;
        RECT 80.250 17.955 81.770 18.165 ;
        RECT 80.035 15.645 80.245 15.935 ;
        RECT 85.885 10.155 87.735 10.395 ;
        RECT 85.835 7.885 87.785 8.125 ;
        RECT 86.460 8.360 87.160 9.915 ;
        RECT 86.050 10.170 87.570 10.380 ;
        RECT 87.575 7.860 87.785 8.150 ;
        RECT 91.630 23.945 93.590 24.245 ;
        RECT 91.850 23.990 93.370 24.200 ;
        RECT 97.430 23.945 99.390 24.245 ;
        RECT 97.650 23.990 99.170 24.200 ;
        RECT 85.600 3.350 87.560 3.650 ;
        RECT 85.820 3.395 87.340 3.605 ;
        RECT 98.305 20.660 98.515 22.180 ;
        RECT 99.175 12.875 99.385 13.165 ;
        RECT 98.110 13.520 98.320 15.040 ;
        RECT 92.505 20.660 92.715 22.180 ;
        RECT 91.635 14.555 91.845 14.845 ;
        RECT 92.705 13.520 92.915 15.040 ;
        RECT 98.305 11.000 98.515 12.520 ;
        RECT 99.175 6.995 99.385 7.285 ;
        RECT 98.110 5.960 98.320 7.480 ;
        RECT 92.505 11.420 92.715 12.940 ;
        RECT 91.635 5.315 91.845 5.605 ;
        RECT 92.705 5.960 92.915 7.480 ;
        RECT 86.705 18.560 86.915 20.080 ;
        RECT 87.575 14.975 87.785 15.265 ;
        RECT 86.590 12.260 86.800 13.780 ;
        RECT 80.905 18.560 81.115 20.080 ;
        RECT 80.035 14.975 80.245 15.265 ;
        RECT 81.105 12.260 81.315 13.780 ;
        RECT 86.510 5.960 86.720 7.480 ;
        RECT 94.455 13.520 94.665 15.040 ;
        RECT 94.455 18.560 94.665 20.080 ;
        RECT 90.135 11.420 90.345 12.940 ;
        RECT 90.135 20.660 90.345 22.180 ;
        RECT 95.895 11.000 96.105 12.520 ;
        RECT 95.895 20.660 96.105 22.180 ;
        RECT 84.375 14.975 84.585 15.265 ;
        RECT 79.095 14.975 79.305 15.265 ;
        RECT 100.215 12.875 100.425 13.165 ;
        RECT 85.335 14.555 85.545 14.845 ;
        RECT 88.695 5.960 88.905 7.480 ;
        RECT 82.455 18.560 82.665 20.080 ;
        RECT 91.095 20.660 91.305 22.180 ;
        RECT 96.855 11.000 97.065 12.520 ;
        RECT 99.735 6.995 99.945 7.285 ;
        RECT 84.855 5.315 85.065 5.605 ;
      LAYER Metal2 ;
        RECT 2.590 19.220 4.110 21.340 ;
        RECT 2.380 12.875 2.580 17.195 ;
        RECT 2.820 13.940 4.275 17.605 ;
        RECT 8.390 19.220 9.910 21.340 ;
        RECT 9.920 16.235 10.120 17.195 ;
        RECT 8.225 13.940 9.680 17.605 ;
        RECT 2.590 10.200 4.110 12.520 ;
        RECT 2.380 7.415 2.580 8.175 ;
        RECT 2.820 5.540 4.275 8.585 ;
        RECT 8.390 10.200 9.910 13.360 ;
        RECT 9.920 7.415 10.120 8.175 ;
        RECT 8.225 5.540 9.680 8.585 ;
        RECT 14.190 19.220 15.710 21.340 ;
        RECT 13.980 15.815 14.180 17.195 ;
        RECT 14.420 13.940 15.875 17.605 ;
        RECT 19.990 19.220 21.510 21.340 ;
        RECT 21.520 13.295 21.720 17.195 ;
        RECT 19.825 13.940 21.280 17.605 ;
        RECT 14.190 10.200 15.710 15.460 ;
        RECT 13.980 5.735 14.180 8.175 ;
        RECT 14.420 5.960 15.875 8.585 ;
        RECT 8.390 19.820 9.910 24.195 ;
        RECT 2.590 19.820 4.110 24.195 ;
        RECT 14.420 3.400 15.940 7.480 ;
        RECT 12.585 13.940 13.335 21.340 ;
        RECT 11.145 11.840 11.895 21.340 ;
        RECT 1.065 11.000 1.815 21.340 ;
        RECT 46.770 17.960 48.290 22.180 ;
        RECT 48.300 12.875 48.500 15.935 ;
        RECT 46.605 13.520 48.060 16.345 ;
        RECT 40.970 17.960 42.490 22.180 ;
        RECT 40.760 14.555 40.960 15.935 ;
        RECT 41.200 13.520 42.655 16.345 ;
        RECT 46.770 10.175 48.290 12.520 ;
        RECT 48.300 6.995 48.500 8.150 ;
        RECT 46.605 5.960 48.060 8.560 ;
        RECT 40.970 10.175 42.490 12.940 ;
        RECT 40.760 5.315 40.960 8.150 ;
        RECT 41.200 5.960 42.655 8.560 ;
        RECT 35.170 17.960 36.690 20.080 ;
        RECT 36.700 14.975 36.900 15.935 ;
        RECT 35.005 12.260 36.460 16.345 ;
        RECT 29.370 17.960 30.890 20.080 ;
        RECT 29.160 14.975 29.360 15.935 ;
        RECT 29.600 12.260 31.055 16.345 ;
        RECT 35.170 10.175 36.690 13.780 ;
        RECT 36.700 5.735 36.900 8.150 ;
        RECT 35.005 5.960 36.460 8.560 ;
        RECT 40.970 20.660 42.490 24.195 ;
        RECT 46.770 20.660 48.290 24.195 ;
        RECT 34.940 3.400 36.460 7.480 ;
        RECT 43.305 13.520 44.055 20.080 ;
        RECT 38.985 11.420 39.735 22.180 ;
        RECT 44.745 11.000 45.495 22.180 ;
        RECT 53.470 19.440 54.990 21.760 ;
        RECT 53.260 16.655 53.460 17.415 ;
        RECT 53.700 14.360 55.155 17.825 ;
        RECT 59.270 19.440 60.790 21.760 ;
        RECT 60.800 16.235 61.000 17.415 ;
        RECT 59.105 14.360 60.560 17.825 ;
        RECT 53.470 11.660 54.990 13.780 ;
        RECT 53.260 6.155 53.460 9.635 ;
        RECT 53.700 7.220 55.155 10.045 ;
        RECT 59.270 11.660 60.790 13.780 ;
        RECT 60.800 6.575 61.000 9.635 ;
        RECT 59.105 7.220 60.560 10.045 ;
        RECT 65.070 19.440 66.590 21.760 ;
        RECT 64.860 16.655 65.060 17.415 ;
        RECT 65.300 12.260 66.755 17.825 ;
        RECT 70.870 19.440 72.390 21.760 ;
        RECT 72.400 16.235 72.600 17.415 ;
        RECT 70.705 12.260 72.160 17.825 ;
        RECT 65.070 11.660 66.590 13.780 ;
        RECT 64.860 5.735 65.060 9.635 ;
        RECT 65.300 7.220 66.755 10.045 ;
        RECT 59.270 20.240 60.790 24.195 ;
        RECT 53.470 20.240 54.990 24.195 ;
        RECT 65.300 3.400 66.820 8.740 ;
        RECT 67.785 14.360 68.535 21.760 ;
        RECT 61.545 12.260 62.295 21.760 ;
        RECT 51.945 12.260 52.695 21.760 ;
        RECT 97.650 17.960 99.170 22.180 ;
        RECT 99.180 12.875 99.380 15.935 ;
        RECT 97.485 13.520 98.940 16.345 ;
        RECT 91.850 17.960 93.370 22.180 ;
        RECT 91.640 14.555 91.840 15.935 ;
        RECT 92.080 13.520 93.535 16.345 ;
        RECT 97.650 10.175 99.170 12.520 ;
        RECT 99.180 6.995 99.380 8.150 ;
        RECT 97.485 5.960 98.940 8.560 ;
        RECT 91.850 10.175 93.370 12.940 ;
        RECT 91.640 5.315 91.840 8.150 ;
        RECT 92.080 5.960 93.535 8.560 ;
        RECT 86.050 17.960 87.570 20.080 ;
        RECT 87.580 14.975 87.780 15.935 ;
        RECT 85.885 12.260 87.340 16.345 ;
        RECT 80.250 17.960 81.770 20.080 ;
        RECT 80.040 14.975 80.240 15.935 ;
        RECT 80.480 12.260 81.935 16.345 ;
        RECT 86.050 10.175 87.570 13.780 ;
        RECT 87.580 5.735 87.780 8.150 ;
        RECT 85.885 5.960 87.340 8.560 ;
        RECT 91.850 20.660 93.370 24.195 ;
        RECT 97.650 20.660 99.170 24.195 ;
        RECT 85.820 3.400 87.340 7.480 ;
        RECT 94.185 13.520 94.935 20.080 ;
        RECT 89.865 11.420 90.615 22.180 ;
        RECT 95.625 11.000 96.375 22.180 ;
        RECT 17.180 14.975 17.380 16.105 ;
        RECT 33.500 14.975 33.700 15.695 ;
        RECT 73.820 14.975 74.020 16.525 ;
        RECT 79.100 14.975 79.300 15.695 ;
        RECT 22.940 13.295 23.140 14.845 ;
        RECT 28.220 14.555 28.420 15.275 ;
        RECT 67.100 14.555 67.300 16.945 ;
        RECT 84.380 14.555 84.580 15.275 ;
        RECT 4.700 12.455 4.900 13.175 ;
        RECT 49.340 12.455 49.540 13.175 ;
        RECT 16.700 16.235 16.900 16.955 ;
        RECT 34.460 14.555 34.660 16.525 ;
        RECT 5.865 5.585 6.615 18.615 ;
        RECT 31.305 17.505 32.055 20.035 ;
        RECT 18.825 19.185 19.575 21.295 ;
        RECT 37.545 6.005 38.295 20.295 ;
        RECT 7.580 13.715 7.780 21.295 ;
        RECT 48.860 6.995 49.060 14.005 ;
        RECT 55.580 13.715 55.780 16.945 ;
        RECT 100.220 12.875 100.420 14.005 ;
        RECT 7.100 11.045 7.300 14.425 ;
        RECT 33.980 5.315 34.180 14.425 ;
        RECT 57.980 14.135 58.180 16.525 ;
        RECT 85.340 14.135 85.540 14.855 ;
        RECT 5.180 7.415 5.380 16.945 ;
        RECT 40.220 16.655 40.420 22.135 ;
        RECT 10.460 7.415 10.660 8.135 ;
        RECT 45.980 7.415 46.180 12.475 ;
        RECT 63.465 7.265 64.215 8.695 ;
        RECT 82.185 7.425 82.935 20.035 ;
        RECT 69.705 12.045 70.455 21.715 ;
        RECT 88.425 6.005 89.175 13.155 ;
        RECT 58.460 9.515 58.660 13.735 ;
        RECT 99.740 6.995 99.940 9.805 ;
        RECT 56.540 9.935 56.740 13.735 ;
        RECT 84.860 5.315 85.060 10.225 ;
        RECT 57.020 6.155 57.220 11.065 ;
        RECT 91.100 10.775 91.300 22.135 ;
        RECT 57.500 6.575 57.700 11.485 ;
        RECT 96.860 11.045 97.060 12.475 ;
        RECT 2.425 17.405 4.275 18.960 ;
        RECT 2.590 19.220 4.110 19.420 ;
        RECT 2.380 16.905 2.580 17.195 ;
        RECT 8.225 17.405 10.075 18.960 ;
        RECT 8.390 19.220 9.910 19.420 ;
        RECT 9.920 16.905 10.120 17.195 ;
        RECT 2.425 8.385 4.275 9.940 ;
        RECT 2.590 10.200 4.110 10.400 ;
        RECT 2.380 7.885 2.580 8.175 ;
        RECT 8.225 8.385 10.075 9.940 ;
        RECT 8.390 10.200 9.910 10.400 ;
        RECT 9.920 7.885 10.120 8.175 ;
        RECT 14.025 17.405 15.875 18.960 ;
        RECT 14.190 19.220 15.710 19.420 ;
        RECT 13.980 16.905 14.180 17.195 ;
        RECT 19.825 17.405 21.675 18.960 ;
        RECT 19.990 19.220 21.510 19.420 ;
        RECT 21.520 16.905 21.720 17.195 ;
        RECT 14.025 8.385 15.875 9.940 ;
        RECT 14.190 10.200 15.710 10.400 ;
        RECT 13.980 7.885 14.180 8.175 ;
        RECT 13.980 5.735 14.180 6.025 ;
        RECT 8.390 23.995 9.910 24.195 ;
        RECT 2.590 23.995 4.110 24.195 ;
        RECT 14.420 3.400 15.940 3.600 ;
        RECT 3.250 19.820 3.450 21.340 ;
        RECT 2.380 12.875 2.580 13.165 ;
        RECT 3.445 13.940 3.645 15.460 ;
        RECT 9.050 19.820 9.250 21.340 ;
        RECT 9.920 16.235 10.120 16.525 ;
        RECT 8.850 13.940 9.050 15.460 ;
        RECT 3.250 11.000 3.450 12.520 ;
        RECT 2.380 7.415 2.580 7.705 ;
        RECT 3.445 5.540 3.645 7.060 ;
        RECT 9.050 11.840 9.250 13.360 ;
        RECT 9.920 7.415 10.120 7.705 ;
        RECT 8.850 5.540 9.050 7.060 ;
        RECT 14.850 19.820 15.050 21.340 ;
        RECT 13.980 15.815 14.180 16.105 ;
        RECT 14.965 13.940 15.165 15.460 ;
        RECT 20.650 19.820 20.850 21.340 ;
        RECT 21.520 13.295 21.720 13.585 ;
        RECT 20.450 13.940 20.650 15.460 ;
        RECT 15.045 5.960 15.245 7.480 ;
        RECT 12.860 13.940 13.060 15.460 ;
        RECT 12.860 19.820 13.060 21.340 ;
        RECT 11.420 11.840 11.620 13.360 ;
        RECT 11.420 19.820 11.620 21.340 ;
        RECT 1.340 11.000 1.540 12.520 ;
        RECT 1.340 19.820 1.540 21.340 ;
        RECT 17.180 15.815 17.380 16.105 ;
        RECT 22.940 13.295 23.140 13.585 ;
        RECT 4.700 12.875 4.900 13.165 ;
        RECT 16.700 16.235 16.900 16.525 ;
        RECT 6.140 5.540 6.340 7.060 ;
        RECT 19.100 19.820 19.300 21.340 ;
        RECT 7.580 19.820 7.780 21.340 ;
        RECT 7.100 11.000 7.300 12.520 ;
        RECT 5.180 7.415 5.380 7.705 ;
        RECT 10.460 7.415 10.660 7.705 ;
        RECT 46.605 16.145 48.455 17.700 ;
        RECT 46.770 17.960 48.290 18.160 ;
        RECT 48.300 15.645 48.500 15.935 ;
        RECT 40.805 16.145 42.655 17.700 ;
        RECT 40.970 17.960 42.490 18.160 ;
        RECT 40.760 15.645 40.960 15.935 ;
        RECT 46.605 8.360 48.455 9.915 ;
        RECT 46.770 10.175 48.290 10.375 ;
        RECT 48.300 7.860 48.500 8.150 ;
        RECT 40.805 8.360 42.655 9.915 ;
        RECT 40.970 10.175 42.490 10.375 ;
        RECT 40.760 7.860 40.960 8.150 ;
        RECT 35.005 16.145 36.855 17.700 ;
        RECT 35.170 17.960 36.690 18.160 ;
        RECT 36.700 15.645 36.900 15.935 ;
        RECT 29.205 16.145 31.055 17.700 ;
        RECT 29.370 17.960 30.890 18.160 ;
        RECT 29.160 15.645 29.360 15.935 ;
        RECT 35.005 8.360 36.855 9.915 ;
        RECT 35.170 10.175 36.690 10.375 ;
        RECT 36.700 7.860 36.900 8.150 ;
        RECT 36.700 5.735 36.900 6.025 ;
        RECT 40.970 23.995 42.490 24.195 ;
        RECT 46.770 23.995 48.290 24.195 ;
        RECT 34.940 3.400 36.460 3.600 ;
        RECT 47.430 20.660 47.630 22.180 ;
        RECT 48.300 12.875 48.500 13.165 ;
        RECT 47.235 13.520 47.435 15.040 ;
        RECT 41.630 20.660 41.830 22.180 ;
        RECT 40.760 14.555 40.960 14.845 ;
        RECT 41.830 13.520 42.030 15.040 ;
        RECT 47.430 11.000 47.630 12.520 ;
        RECT 48.300 6.995 48.500 7.285 ;
        RECT 47.235 5.960 47.435 7.480 ;
        RECT 41.630 11.420 41.830 12.940 ;
        RECT 40.760 5.315 40.960 5.605 ;
        RECT 41.830 5.960 42.030 7.480 ;
        RECT 35.830 18.560 36.030 20.080 ;
        RECT 36.700 14.975 36.900 15.265 ;
        RECT 35.715 12.260 35.915 13.780 ;
        RECT 30.030 18.560 30.230 20.080 ;
        RECT 29.160 14.975 29.360 15.265 ;
        RECT 30.230 12.260 30.430 13.780 ;
        RECT 35.635 5.960 35.835 7.480 ;
        RECT 43.580 13.520 43.780 15.040 ;
        RECT 43.580 18.560 43.780 20.080 ;
        RECT 39.260 11.420 39.460 12.940 ;
        RECT 39.260 20.660 39.460 22.180 ;
        RECT 45.020 11.000 45.220 12.520 ;
        RECT 45.020 20.660 45.220 22.180 ;
        RECT 33.500 14.975 33.700 15.265 ;
        RECT 28.220 14.975 28.420 15.265 ;
        RECT 49.340 12.875 49.540 13.165 ;
        RECT 34.460 14.555 34.660 14.845 ;
        RECT 37.820 5.960 38.020 7.480 ;
        RECT 31.580 18.560 31.780 20.080 ;
        RECT 40.220 20.660 40.420 22.180 ;
        RECT 45.980 11.000 46.180 12.520 ;
        RECT 48.860 6.995 49.060 7.285 ;
        RECT 33.980 5.315 34.180 5.605 ;
        RECT 53.305 17.625 55.155 19.180 ;
        RECT 53.470 19.440 54.990 19.640 ;
        RECT 53.260 17.125 53.460 17.415 ;
        RECT 59.105 17.625 60.955 19.180 ;
        RECT 59.270 19.440 60.790 19.640 ;
        RECT 60.800 17.125 61.000 17.415 ;
        RECT 53.305 9.845 55.155 11.400 ;
        RECT 53.470 11.660 54.990 11.860 ;
        RECT 53.260 9.345 53.460 9.635 ;
        RECT 59.105 9.845 60.955 11.400 ;
        RECT 59.270 11.660 60.790 11.860 ;
        RECT 60.800 9.345 61.000 9.635 ;
        RECT 64.905 17.625 66.755 19.180 ;
        RECT 65.070 19.440 66.590 19.640 ;
        RECT 64.860 17.125 65.060 17.415 ;
        RECT 70.705 17.625 72.555 19.180 ;
        RECT 70.870 19.440 72.390 19.640 ;
        RECT 72.400 17.125 72.600 17.415 ;
        RECT 64.905 9.845 66.755 11.400 ;
        RECT 65.070 11.660 66.590 11.860 ;
        RECT 64.860 9.345 65.060 9.635 ;
        RECT 64.860 5.735 65.060 6.025 ;
        RECT 59.270 23.995 60.790 24.195 ;
        RECT 53.470 23.995 54.990 24.195 ;
        RECT 65.300 3.400 66.820 3.600 ;
        RECT 54.130 20.240 54.330 21.760 ;
        RECT 53.260 16.655 53.460 16.945 ;
        RECT 54.325 14.360 54.525 15.880 ;
        RECT 59.930 20.240 60.130 21.760 ;
        RECT 60.800 16.235 61.000 16.525 ;
        RECT 59.730 14.360 59.930 15.880 ;
        RECT 54.130 12.260 54.330 13.780 ;
        RECT 53.260 6.155 53.460 6.445 ;
        RECT 54.325 7.220 54.525 8.740 ;
        RECT 59.930 12.260 60.130 13.780 ;
        RECT 60.800 6.575 61.000 6.865 ;
        RECT 59.730 7.220 59.930 8.740 ;
        RECT 65.730 20.240 65.930 21.760 ;
        RECT 64.860 16.655 65.060 16.945 ;
        RECT 65.845 12.260 66.045 13.780 ;
        RECT 71.530 20.240 71.730 21.760 ;
        RECT 72.400 16.235 72.600 16.525 ;
        RECT 71.330 12.260 71.530 13.780 ;
        RECT 65.925 7.220 66.125 8.740 ;
        RECT 68.060 14.360 68.260 15.880 ;
        RECT 68.060 20.240 68.260 21.760 ;
        RECT 61.820 12.260 62.020 13.780 ;
        RECT 61.820 20.240 62.020 21.760 ;
        RECT 52.220 12.260 52.420 13.780 ;
        RECT 52.220 20.240 52.420 21.760 ;
        RECT 67.100 16.655 67.300 16.945 ;
        RECT 73.820 16.235 74.020 16.525 ;
        RECT 55.580 16.655 55.780 16.945 ;
        RECT 57.980 16.235 58.180 16.525 ;
        RECT 63.740 7.220 63.940 8.740 ;
        RECT 69.980 20.240 70.180 21.760 ;
        RECT 58.460 12.260 58.660 13.780 ;
        RECT 56.540 12.260 56.740 13.780 ;
        RECT 57.020 6.155 57.220 6.445 ;
        RECT 57.500 6.575 57.700 6.865 ;
        RECT 97.485 16.145 99.335 17.700 ;
        RECT 97.650 17.960 99.170 18.160 ;
        RECT 99.180 15.645 99.380 15.935 ;
        RECT 91.685 16.145 93.535 17.700 ;
        RECT 91.850 17.960 93.370 18.160 ;
        RECT 91.640 15.645 91.840 15.935 ;
        RECT 97.485 8.360 99.335 9.915 ;
        RECT 97.650 10.175 99.170 10.375 ;
        RECT 99.180 7.860 99.380 8.150 ;
        RECT 91.685 8.360 93.535 9.915 ;
        RECT 91.850 10.175 93.370 10.375 ;
        RECT 91.640 7.860 91.840 8.150 ;
        RECT 85.885 16.145 87.735 17.700 ;
        RECT 86.050 17.960 87.570 18.160 ;
        RECT 87.580 15.645 87.780 15.935 ;
        RECT 80.085 16.145 81.935 17.700 ;
        RECT 80.250 17.960 81.770 18.160 ;
        RECT 80.040 15.645 80.240 15.935 ;
        RECT 85.885 8.360 87.735 9.915 ;
        RECT 86.050 10.175 87.570 10.375 ;
        RECT 87.580 7.860 87.780 8.150 ;
        RECT 87.580 5.735 87.780 6.025 ;
        RECT 91.850 23.995 93.370 24.195 ;
        RECT 97.650 23.995 99.170 24.195 ;
        RECT 85.820 3.400 87.340 3.600 ;
        RECT 98.310 20.660 98.510 22.180 ;
        RECT 99.180 12.875 99.380 13.165 ;
        RECT 98.115 13.520 98.315 15.040 ;
        RECT 92.510 20.660 92.710 22.180 ;
        RECT 91.640 14.555 91.840 14.845 ;
        RECT 92.710 13.520 92.910 15.040 ;
        RECT 98.310 11.000 98.510 12.520 ;
        RECT 99.180 6.995 99.380 7.285 ;
        RECT 98.115 5.960 98.315 7.480 ;
        RECT 92.510 11.420 92.710 12.940 ;
        RECT 91.640 5.315 91.840 5.605 ;
        RECT 92.710 5.960 92.910 7.480 ;
        RECT 86.710 18.560 86.910 20.080 ;
        RECT 87.580 14.975 87.780 15.265 ;
        RECT 86.595 12.260 86.795 13.780 ;
        RECT 80.910 18.560 81.110 20.080 ;
        RECT 80.040 14.975 80.240 15.265 ;
        RECT 81.110 12.260 81.310 13.780 ;
        RECT 86.515 5.960 86.715 7.480 ;
        RECT 94.460 13.520 94.660 15.040 ;
        RECT 94.460 18.560 94.660 20.080 ;
        RECT 90.140 11.420 90.340 12.940 ;
        RECT 90.140 20.660 90.340 22.180 ;
        RECT 95.900 11.000 96.100 12.520 ;
        RECT 95.900 20.660 96.100 22.180 ;
        RECT 84.380 14.975 84.580 15.265 ;
        RECT 79.100 14.975 79.300 15.265 ;
        RECT 100.220 12.875 100.420 13.165 ;
        RECT 85.340 14.555 85.540 14.845 ;
        RECT 88.700 5.960 88.900 7.480 ;
        RECT 82.460 18.560 82.660 20.080 ;
        RECT 91.100 20.660 91.300 22.180 ;
        RECT 96.860 11.000 97.060 12.520 ;
        RECT 99.740 6.995 99.940 7.285 ;
        RECT 84.860 5.315 85.060 5.605 ;
      LAYER Metal3 ;
        RECT 17.135 15.020 79.345 15.220 ;
        RECT 22.895 14.600 84.625 14.800 ;
        RECT 4.655 12.500 49.585 12.700 ;
        RECT 16.655 16.280 34.705 16.480 ;
        RECT 5.890 17.540 32.030 18.580 ;
        RECT 18.850 19.220 38.270 20.260 ;
        RECT 7.535 13.760 100.465 13.960 ;
        RECT 7.055 14.180 85.585 14.380 ;
        RECT 5.135 16.700 40.465 16.900 ;
        RECT 10.415 7.460 46.225 7.660 ;
        RECT 63.490 7.460 82.910 8.500 ;
        RECT 69.730 12.080 89.150 13.120 ;
        RECT 58.415 9.560 99.985 9.760 ;
        RECT 56.495 9.980 85.105 10.180 ;
        RECT 56.975 10.820 91.345 11.020 ;
        RECT 57.455 11.240 97.105 11.440 ;
        RECT 13.980 5.735 14.180 6.025 ;
        RECT 36.700 5.735 36.900 6.025 ;
        RECT 64.860 5.735 65.060 6.025 ;
        RECT 87.580 5.735 87.780 6.025 ;
  END
END cml_dff_dup_nx1_i1p5

END LIBRARY
