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
        RECT 22.460 12.230 22.660 13.265 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.420 12.230 23.620 13.265 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.900 10.155 24.100 12.020 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.900 13.070 24.100 14.105 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 58.460 20.660 58.660 22.180 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.540 19.400 56.740 20.920 ;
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
        RECT 13.935 13.360 24.560 13.520 ;
        RECT 20.915 10.420 24.560 10.580 ;
        RECT 0.880 12.940 22.850 13.100 ;
        RECT 9.875 12.520 23.810 12.680 ;
        RECT 15.000 5.380 15.290 7.220 ;
        RECT 3.400 13.360 13.715 15.200 ;
        RECT 10.710 18.400 15.095 20.240 ;
        RECT 3.400 5.380 9.095 7.220 ;
        RECT 18.870 18.400 24.520 20.240 ;
        RECT 14.920 10.420 20.695 12.260 ;
        RECT 9.005 10.420 13.715 12.260 ;
        RECT 0.920 20.500 24.520 22.340 ;
        RECT 0.920 10.420 8.785 12.260 ;
        RECT 0.920 18.400 10.490 20.240 ;
        RECT 0.880 6.640 3.180 6.800 ;
        RECT 9.875 5.380 14.780 5.540 ;
        RECT 25.640 4.340 50.680 4.840 ;
        RECT 25.640 22.755 50.680 23.255 ;
        RECT 50.180 0.000 50.680 23.255 ;
        RECT 25.640 0.000 26.140 23.255 ;
        RECT 32.005 13.360 38.585 13.520 ;
        RECT 29.115 13.360 31.825 13.520 ;
        RECT 45.455 16.300 48.545 16.460 ;
        RECT 34.415 13.780 41.005 13.940 ;
        RECT 35.590 6.220 35.880 8.060 ;
        RECT 37.775 14.200 47.480 16.040 ;
        RECT 35.785 19.660 38.065 21.500 ;
        RECT 39.215 5.380 47.480 7.220 ;
        RECT 28.175 19.660 30.275 21.500 ;
        RECT 30.185 11.260 35.960 13.100 ;
        RECT 41.585 11.260 44.785 13.100 ;
        RECT 41.585 19.660 43.825 21.500 ;
        RECT 47.385 11.260 49.585 13.100 ;
        RECT 44.975 19.660 49.585 21.500 ;
        RECT 45.935 7.900 48.545 8.060 ;
        RECT 40.175 7.480 41.005 7.640 ;
        RECT 51.080 4.340 76.120 4.840 ;
        RECT 51.080 22.755 76.120 23.255 ;
        RECT 51.080 0.000 51.580 23.255 ;
        RECT 75.620 0.000 76.120 23.255 ;
        RECT 64.815 15.880 67.345 16.040 ;
        RECT 72.355 15.040 73.585 15.200 ;
        RECT 53.215 15.040 55.825 15.200 ;
        RECT 57.455 15.460 61.045 15.620 ;
        RECT 65.880 5.800 66.170 7.640 ;
        RECT 54.280 12.940 68.305 14.780 ;
        RECT 65.685 20.500 68.305 22.340 ;
        RECT 54.280 5.380 63.505 7.220 ;
        RECT 69.935 20.500 71.775 22.340 ;
        RECT 65.800 10.840 71.575 12.680 ;
        RECT 59.885 10.840 62.065 12.680 ;
        RECT 57.935 20.500 62.065 22.340 ;
        RECT 52.175 10.840 57.460 12.680 ;
        RECT 52.175 19.240 56.745 21.080 ;
        RECT 53.215 7.480 56.305 7.640 ;
        RECT 60.755 7.480 64.465 7.640 ;
        RECT 76.520 4.340 101.560 4.840 ;
        RECT 76.520 22.755 101.560 23.255 ;
        RECT 101.060 0.000 101.560 23.255 ;
        RECT 76.520 0.000 77.020 23.255 ;
        RECT 82.885 13.360 89.465 13.520 ;
        RECT 79.995 13.360 82.705 13.520 ;
        RECT 96.335 16.300 99.425 16.460 ;
        RECT 85.295 13.780 91.885 13.940 ;
        RECT 86.470 6.220 86.760 8.060 ;
        RECT 88.655 14.200 98.360 16.040 ;
        RECT 86.665 19.660 88.945 21.500 ;
        RECT 90.095 5.380 98.360 7.220 ;
        RECT 79.055 19.660 81.155 21.500 ;
        RECT 81.065 11.260 86.840 13.100 ;
        RECT 92.465 11.260 95.665 13.100 ;
        RECT 92.465 19.660 94.705 21.500 ;
        RECT 98.265 11.260 100.465 13.100 ;
        RECT 95.855 19.660 100.465 21.500 ;
        RECT 96.815 7.900 99.425 8.060 ;
        RECT 91.055 7.480 91.885 7.640 ;
        RECT 2.425 17.815 4.275 18.055 ;
        RECT 2.375 15.545 4.325 15.785 ;
        RECT 3.000 16.020 3.700 17.575 ;
        RECT 2.590 17.830 4.110 18.040 ;
        RECT 2.375 15.520 2.585 15.810 ;
        RECT 8.225 17.815 10.075 18.055 ;
        RECT 8.175 15.545 10.125 15.785 ;
        RECT 8.800 16.020 9.500 17.575 ;
        RECT 8.390 17.830 9.910 18.040 ;
        RECT 9.915 15.520 10.125 15.810 ;
        RECT 2.425 9.735 4.275 9.975 ;
        RECT 2.375 7.465 4.325 7.705 ;
        RECT 3.000 7.940 3.700 9.495 ;
        RECT 2.590 9.750 4.110 9.960 ;
        RECT 2.375 7.440 2.585 7.730 ;
        RECT 8.225 9.735 10.075 9.975 ;
        RECT 8.175 7.465 10.125 7.705 ;
        RECT 8.800 7.940 9.500 9.495 ;
        RECT 8.390 9.750 9.910 9.960 ;
        RECT 9.915 7.440 10.125 7.730 ;
        RECT 14.025 17.815 15.875 18.055 ;
        RECT 13.975 15.545 15.925 15.785 ;
        RECT 14.600 16.020 15.300 17.575 ;
        RECT 14.190 17.830 15.710 18.040 ;
        RECT 13.975 15.520 14.185 15.810 ;
        RECT 19.825 17.815 21.675 18.055 ;
        RECT 19.775 15.545 21.725 15.785 ;
        RECT 20.400 16.020 21.100 17.575 ;
        RECT 19.990 17.830 21.510 18.040 ;
        RECT 21.515 15.520 21.725 15.810 ;
        RECT 14.025 9.735 15.875 9.975 ;
        RECT 13.975 7.465 15.925 7.705 ;
        RECT 14.600 7.940 15.300 9.495 ;
        RECT 14.190 9.750 15.710 9.960 ;
        RECT 13.975 7.440 14.185 7.730 ;
        RECT 8.170 23.945 10.130 24.245 ;
        RECT 8.390 23.990 9.910 24.200 ;
        RECT 2.370 23.945 4.330 24.245 ;
        RECT 2.590 23.990 4.110 24.200 ;
        RECT 14.200 3.350 16.160 3.650 ;
        RECT 14.420 3.395 15.940 3.605 ;
        RECT 3.245 18.560 3.455 20.080 ;
        RECT 2.375 12.875 2.585 13.165 ;
        RECT 3.440 13.520 3.650 15.040 ;
        RECT 9.045 20.660 9.255 22.180 ;
        RECT 9.915 12.455 10.125 12.745 ;
        RECT 8.845 13.520 9.055 15.040 ;
        RECT 3.245 10.580 3.455 12.100 ;
        RECT 2.375 6.575 2.585 6.865 ;
        RECT 3.440 5.540 3.650 7.060 ;
        RECT 9.045 10.580 9.255 12.100 ;
        RECT 9.915 5.315 10.125 5.605 ;
        RECT 8.845 5.540 9.055 7.060 ;
        RECT 14.845 18.560 15.055 20.080 ;
        RECT 13.975 13.295 14.185 13.585 ;
        RECT 14.960 10.580 15.170 12.100 ;
        RECT 20.645 18.560 20.855 20.080 ;
        RECT 21.515 10.355 21.725 10.645 ;
        RECT 20.445 10.580 20.655 12.100 ;
        RECT 15.040 5.540 15.250 7.060 ;
        RECT 10.935 13.520 11.145 15.040 ;
        RECT 10.935 18.560 11.145 20.080 ;
        RECT 12.375 10.580 12.585 12.100 ;
        RECT 12.375 20.660 12.585 22.180 ;
        RECT 6.615 10.580 6.825 12.100 ;
        RECT 6.615 18.560 6.825 20.080 ;
        RECT 23.895 13.295 24.105 13.585 ;
        RECT 23.895 10.355 24.105 10.645 ;
        RECT 22.455 12.875 22.665 13.165 ;
        RECT 23.415 12.455 23.625 12.745 ;
        RECT 21.975 13.295 22.185 13.585 ;
        RECT 22.935 10.355 23.145 10.645 ;
        RECT 16.215 12.875 16.425 13.165 ;
        RECT 18.135 12.455 18.345 12.745 ;
        RECT 5.175 5.540 5.385 7.060 ;
        RECT 19.095 18.560 19.305 20.080 ;
        RECT 16.695 20.660 16.905 22.180 ;
        RECT 7.575 10.580 7.785 12.100 ;
        RECT 1.815 6.575 2.025 6.865 ;
        RECT 13.335 5.315 13.545 5.605 ;
        RECT 46.605 19.200 48.455 19.440 ;
        RECT 46.555 16.930 48.505 17.170 ;
        RECT 47.180 17.405 47.880 18.960 ;
        RECT 46.770 19.215 48.290 19.425 ;
        RECT 48.295 16.905 48.505 17.195 ;
        RECT 40.805 19.200 42.655 19.440 ;
        RECT 40.755 16.930 42.705 17.170 ;
        RECT 41.380 17.405 42.080 18.960 ;
        RECT 40.970 19.215 42.490 19.425 ;
        RECT 40.755 16.905 40.965 17.195 ;
        RECT 46.605 10.600 48.455 10.840 ;
        RECT 46.555 8.330 48.505 8.570 ;
        RECT 47.180 8.805 47.880 10.360 ;
        RECT 46.770 10.615 48.290 10.825 ;
        RECT 48.295 8.305 48.505 8.595 ;
        RECT 40.805 10.600 42.655 10.840 ;
        RECT 40.755 8.330 42.705 8.570 ;
        RECT 41.380 8.805 42.080 10.360 ;
        RECT 40.970 10.615 42.490 10.825 ;
        RECT 40.755 8.305 40.965 8.595 ;
        RECT 35.005 19.200 36.855 19.440 ;
        RECT 34.955 16.930 36.905 17.170 ;
        RECT 35.580 17.405 36.280 18.960 ;
        RECT 35.170 19.215 36.690 19.425 ;
        RECT 36.695 16.905 36.905 17.195 ;
        RECT 29.205 19.200 31.055 19.440 ;
        RECT 29.155 16.930 31.105 17.170 ;
        RECT 29.780 17.405 30.480 18.960 ;
        RECT 29.370 19.215 30.890 19.425 ;
        RECT 29.155 16.905 29.365 17.195 ;
        RECT 35.005 10.600 36.855 10.840 ;
        RECT 34.955 8.330 36.905 8.570 ;
        RECT 35.580 8.805 36.280 10.360 ;
        RECT 35.170 10.615 36.690 10.825 ;
        RECT 36.695 8.305 36.905 8.595 ;
        RECT 40.750 23.960 42.710 24.260 ;
        RECT 40.970 24.005 42.490 24.215 ;
        RECT 46.550 23.945 48.510 24.245 ;
        RECT 46.770 23.990 48.290 24.200 ;
        RECT 34.720 3.350 36.680 3.650 ;
        RECT 34.940 3.395 36.460 3.605 ;
        RECT 47.425 19.820 47.635 21.340 ;
        RECT 48.295 16.235 48.505 16.525 ;
        RECT 47.230 14.360 47.440 15.880 ;
        RECT 41.625 19.820 41.835 21.340 ;
        RECT 40.755 13.715 40.965 14.005 ;
        RECT 41.825 14.360 42.035 15.880 ;
        RECT 47.425 11.420 47.635 12.940 ;
        RECT 48.295 7.835 48.505 8.125 ;
        RECT 47.230 5.540 47.440 7.060 ;
        RECT 41.625 11.420 41.835 12.940 ;
        RECT 40.755 7.415 40.965 7.705 ;
        RECT 41.825 5.540 42.035 7.060 ;
        RECT 35.825 19.820 36.035 21.340 ;
        RECT 36.695 13.295 36.905 13.585 ;
        RECT 35.710 11.420 35.920 12.940 ;
        RECT 30.025 19.820 30.235 21.340 ;
        RECT 29.155 13.295 29.365 13.585 ;
        RECT 30.225 11.420 30.435 12.940 ;
        RECT 35.630 6.380 35.840 7.900 ;
        RECT 37.815 14.360 38.025 15.880 ;
        RECT 37.815 19.820 38.025 21.340 ;
        RECT 43.575 11.420 43.785 12.940 ;
        RECT 43.575 19.820 43.785 21.340 ;
        RECT 49.335 11.420 49.545 12.940 ;
        RECT 49.335 19.820 49.545 21.340 ;
        RECT 32.055 13.295 32.265 13.585 ;
        RECT 31.575 13.295 31.785 13.585 ;
        RECT 45.495 16.235 45.705 16.525 ;
        RECT 34.455 13.715 34.665 14.005 ;
        RECT 39.255 5.540 39.465 7.060 ;
        RECT 28.215 19.820 28.425 21.340 ;
        RECT 44.535 11.420 44.745 12.940 ;
        RECT 45.015 19.820 45.225 21.340 ;
        RECT 45.975 7.835 46.185 8.125 ;
        RECT 40.215 7.415 40.425 7.705 ;
        RECT 53.305 18.580 55.155 18.820 ;
        RECT 53.255 16.310 55.205 16.550 ;
        RECT 53.880 16.785 54.580 18.340 ;
        RECT 53.470 18.595 54.990 18.805 ;
        RECT 53.255 16.285 53.465 16.575 ;
        RECT 59.105 18.580 60.955 18.820 ;
        RECT 59.055 16.310 61.005 16.550 ;
        RECT 59.680 16.785 60.380 18.340 ;
        RECT 59.270 18.595 60.790 18.805 ;
        RECT 60.795 16.285 61.005 16.575 ;
        RECT 53.305 10.180 55.155 10.420 ;
        RECT 53.255 7.910 55.205 8.150 ;
        RECT 53.880 8.385 54.580 9.940 ;
        RECT 53.470 10.195 54.990 10.405 ;
        RECT 53.255 7.885 53.465 8.175 ;
        RECT 59.105 10.180 60.955 10.420 ;
        RECT 59.055 7.910 61.005 8.150 ;
        RECT 59.680 8.385 60.380 9.940 ;
        RECT 59.270 10.195 60.790 10.405 ;
        RECT 60.795 7.885 61.005 8.175 ;
        RECT 64.905 18.580 66.755 18.820 ;
        RECT 64.855 16.310 66.805 16.550 ;
        RECT 65.480 16.785 66.180 18.340 ;
        RECT 65.070 18.595 66.590 18.805 ;
        RECT 64.855 16.285 65.065 16.575 ;
        RECT 70.705 18.580 72.555 18.820 ;
        RECT 70.655 16.310 72.605 16.550 ;
        RECT 71.280 16.785 71.980 18.340 ;
        RECT 70.870 18.595 72.390 18.805 ;
        RECT 72.395 16.285 72.605 16.575 ;
        RECT 64.905 10.180 66.755 10.420 ;
        RECT 64.855 7.910 66.805 8.150 ;
        RECT 65.480 8.385 66.180 9.940 ;
        RECT 65.070 10.195 66.590 10.405 ;
        RECT 64.855 7.885 65.065 8.175 ;
        RECT 59.050 23.945 61.010 24.245 ;
        RECT 59.270 23.990 60.790 24.200 ;
        RECT 53.250 23.945 55.210 24.245 ;
        RECT 53.470 23.990 54.990 24.200 ;
        RECT 65.080 3.350 67.040 3.650 ;
        RECT 65.300 3.395 66.820 3.605 ;
        RECT 54.125 19.400 54.335 20.920 ;
        RECT 53.255 14.975 53.465 15.265 ;
        RECT 54.320 13.100 54.530 14.620 ;
        RECT 59.925 20.660 60.135 22.180 ;
        RECT 60.795 15.395 61.005 15.685 ;
        RECT 59.725 13.100 59.935 14.620 ;
        RECT 54.125 11.000 54.335 12.520 ;
        RECT 53.255 7.415 53.465 7.705 ;
        RECT 54.320 5.540 54.530 7.060 ;
        RECT 59.925 11.000 60.135 12.520 ;
        RECT 60.795 7.415 61.005 7.705 ;
        RECT 59.725 5.540 59.935 7.060 ;
        RECT 65.725 20.660 65.935 22.180 ;
        RECT 64.855 15.815 65.065 16.105 ;
        RECT 65.840 11.000 66.050 12.520 ;
        RECT 71.525 20.660 71.735 22.180 ;
        RECT 72.395 14.975 72.605 15.265 ;
        RECT 71.325 11.000 71.535 12.520 ;
        RECT 65.920 5.960 66.130 7.480 ;
        RECT 68.055 13.100 68.265 14.620 ;
        RECT 68.055 20.660 68.265 22.180 ;
        RECT 61.815 11.000 62.025 12.520 ;
        RECT 61.815 20.660 62.025 22.180 ;
        RECT 52.215 11.000 52.425 12.520 ;
        RECT 52.215 19.400 52.425 20.920 ;
        RECT 58.455 20.660 58.665 22.180 ;
        RECT 56.535 19.400 56.745 20.920 ;
        RECT 67.095 15.815 67.305 16.105 ;
        RECT 73.335 14.975 73.545 15.265 ;
        RECT 55.575 14.975 55.785 15.265 ;
        RECT 57.495 15.395 57.705 15.685 ;
        RECT 63.255 5.540 63.465 7.060 ;
        RECT 69.975 20.660 70.185 22.180 ;
        RECT 57.975 20.660 58.185 22.180 ;
        RECT 57.015 11.000 57.225 12.520 ;
        RECT 56.055 7.415 56.265 7.705 ;
        RECT 64.215 7.415 64.425 7.705 ;
        RECT 97.485 19.200 99.335 19.440 ;
        RECT 97.435 16.930 99.385 17.170 ;
        RECT 98.060 17.405 98.760 18.960 ;
        RECT 97.650 19.215 99.170 19.425 ;
        RECT 99.175 16.905 99.385 17.195 ;
        RECT 91.685 19.200 93.535 19.440 ;
        RECT 91.635 16.930 93.585 17.170 ;
        RECT 92.260 17.405 92.960 18.960 ;
        RECT 91.850 19.215 93.370 19.425 ;
        RECT 91.635 16.905 91.845 17.195 ;
        RECT 97.485 10.600 99.335 10.840 ;
        RECT 97.435 8.330 99.385 8.570 ;
        RECT 98.060 8.805 98.760 10.360 ;
        RECT 97.650 10.615 99.170 10.825 ;
        RECT 99.175 8.305 99.385 8.595 ;
        RECT 91.685 10.600 93.535 10.840 ;
        RECT 91.635 8.330 93.585 8.570 ;
        RECT 92.260 8.805 92.960 10.360 ;
        RECT 91.850 10.615 93.370 10.825 ;
        RECT 91.635 8.305 91.845 8.595 ;
        RECT 85.885 19.200 87.735 19.440 ;
        RECT 85.835 16.930 87.785 17.170 ;
        RECT 86.460 17.405 87.160 18.960 ;
        RECT 86.050 19.215 87.570 19.425 ;
        RECT 87.575 16.905 87.785 17.195 ;
        RECT 80.085 19.200 81.935 19.440 ;
        RECT 80.035 16.930 81.985 17.170 ;
        RECT 80.660 17.405 81.360 18.960 ;
        RECT 80.250 19.215 81.770 19.425 ;
        RECT 80.035 16.905 80.245 17.195 ;
        RECT 85.885 10.600 87.735 10.840 ;
        RECT 85.835 8.330 87.785 8.570 ;
        RECT 86.460 8.805 87.160 10.360 ;
        RECT 86.050 10.615 87.570 10.825 ;
        RECT 87.575 8.305 87.785 8.595 ;
        RECT 91.630 23.960 93.590 24.260 ;
        RECT 91.850 24.005 93.370 24.215 ;
        RECT 97.430 23.945 99.390 24.245 ;
        RECT 97.650 23.990 99.170 24.200 ;
        RECT 85.600 3.350 87.560 3.650 ;
        RECT 85.820 3.395 87.340 3.605 ;
        RECT 98.305 19.820 98.515 21.340 ;
        RECT 99.175 16.235 99.385 16.525 ;
        RECT 98.110 14.360 98.320 15.880 ;
        RECT 92.505 19.820 92.715 21.340 ;
        RECT 91.635 13.715 91.845 14.005 ;
        RECT 92.705 14.360 92.915 15.880 ;
        RECT 98.305 11.420 98.515 12.940 ;
        RECT 99.175 7.835 99.385 8.125 ;
        RECT 98.110 5.540 98.320 7.060 ;
        RECT 92.505 11.420 92.715 12.940 ;
        RECT 91.635 7.415 91.845 7.705 ;
        RECT 92.705 5.540 92.915 7.060 ;
        RECT 86.705 19.820 86.915 21.340 ;
        RECT 87.575 13.295 87.785 13.585 ;
        RECT 86.590 11.420 86.800 12.940 ;
        RECT 80.905 19.820 81.115 21.340 ;
        RECT 80.035 13.295 80.245 13.585 ;
        RECT 81.105 11.420 81.315 12.940 ;
        RECT 86.510 6.380 86.720 7.900 ;
        RECT 88.695 14.360 88.905 15.880 ;
        RECT 88.695 19.820 88.905 21.340 ;
        RECT 94.455 11.420 94.665 12.940 ;
        RECT 94.455 19.820 94.665 21.340 ;
        RECT 100.215 11.420 100.425 12.940 ;
        RECT 100.215 19.820 100.425 21.340 ;
        RECT 82.935 13.295 83.145 13.585 ;
        RECT 82.455 13.295 82.665 13.585 ;
        RECT 96.375 16.235 96.585 16.525 ;
        RECT 85.335 13.715 85.545 14.005 ;
        RECT 90.135 5.540 90.345 7.060 ;
        RECT 79.095 19.820 79.305 21.340 ;
        RECT 95.415 11.420 95.625 12.940 ;
        RECT 95.895 19.820 96.105 21.340 ;
        RECT 96.855 7.835 97.065 8.125 ;
        RECT 91.095 7.415 91.305 7.705 ;
      LAYER Metal2 ;
        RECT 2.590 17.835 4.110 20.080 ;
        RECT 2.380 12.875 2.580 15.810 ;
        RECT 2.820 13.520 4.275 16.220 ;
        RECT 8.390 17.835 9.910 22.180 ;
        RECT 9.920 12.455 10.120 15.810 ;
        RECT 8.225 13.520 9.680 16.220 ;
        RECT 2.590 9.755 4.110 12.100 ;
        RECT 2.380 6.575 2.580 7.730 ;
        RECT 2.820 5.540 4.275 8.140 ;
        RECT 8.390 9.755 9.910 12.100 ;
        RECT 9.920 5.315 10.120 7.730 ;
        RECT 8.225 5.540 9.680 8.140 ;
        RECT 14.190 17.835 15.710 20.080 ;
        RECT 13.980 13.295 14.180 15.810 ;
        RECT 14.420 10.580 15.875 16.220 ;
        RECT 19.990 17.835 21.510 20.080 ;
        RECT 21.520 10.355 21.720 15.810 ;
        RECT 19.825 10.580 21.280 16.220 ;
        RECT 14.190 9.755 15.710 12.100 ;
        RECT 13.980 5.735 14.180 7.730 ;
        RECT 14.420 5.540 15.875 8.140 ;
        RECT 8.390 20.660 9.910 24.195 ;
        RECT 2.590 18.560 4.110 24.195 ;
        RECT 14.420 3.400 15.940 7.060 ;
        RECT 10.665 13.520 11.415 20.080 ;
        RECT 12.105 10.580 12.855 22.180 ;
        RECT 6.345 10.580 7.095 20.080 ;
        RECT 46.770 19.220 48.290 21.340 ;
        RECT 48.300 16.235 48.500 17.195 ;
        RECT 46.605 14.360 48.060 17.605 ;
        RECT 40.970 19.220 42.490 21.340 ;
        RECT 40.760 13.715 40.960 17.195 ;
        RECT 41.200 14.360 42.655 17.605 ;
        RECT 46.770 10.620 48.290 12.940 ;
        RECT 48.300 7.835 48.500 8.595 ;
        RECT 46.605 5.540 48.060 9.005 ;
        RECT 40.970 10.620 42.490 12.940 ;
        RECT 40.760 7.415 40.960 8.595 ;
        RECT 41.200 5.540 42.655 9.005 ;
        RECT 35.170 19.220 36.690 21.340 ;
        RECT 36.700 13.295 36.900 17.195 ;
        RECT 35.005 11.420 36.460 17.605 ;
        RECT 29.370 19.220 30.890 21.340 ;
        RECT 29.160 13.295 29.360 17.195 ;
        RECT 29.600 11.420 31.055 17.605 ;
        RECT 35.170 10.620 36.690 12.940 ;
        RECT 36.700 5.735 36.900 8.595 ;
        RECT 35.005 6.380 36.460 9.005 ;
        RECT 40.970 19.820 42.490 24.210 ;
        RECT 46.770 19.820 48.290 24.195 ;
        RECT 34.940 3.400 36.460 7.900 ;
        RECT 37.545 14.360 38.295 21.340 ;
        RECT 43.305 11.420 44.055 21.340 ;
        RECT 49.065 11.420 49.815 21.340 ;
        RECT 53.470 18.600 54.990 20.920 ;
        RECT 53.260 14.975 53.460 16.575 ;
        RECT 53.700 13.100 55.155 16.985 ;
        RECT 59.270 18.600 60.790 22.180 ;
        RECT 60.800 15.395 61.000 16.575 ;
        RECT 59.105 13.100 60.560 16.985 ;
        RECT 53.470 10.200 54.990 12.520 ;
        RECT 53.260 7.415 53.460 8.175 ;
        RECT 53.700 5.540 55.155 8.585 ;
        RECT 59.270 10.200 60.790 12.520 ;
        RECT 60.800 7.415 61.000 8.175 ;
        RECT 59.105 5.540 60.560 8.585 ;
        RECT 65.070 18.600 66.590 22.180 ;
        RECT 64.860 15.815 65.060 16.575 ;
        RECT 65.300 11.000 66.755 16.985 ;
        RECT 70.870 18.600 72.390 22.180 ;
        RECT 72.400 14.975 72.600 16.575 ;
        RECT 70.705 11.000 72.160 16.985 ;
        RECT 65.070 10.200 66.590 12.520 ;
        RECT 64.860 5.735 65.060 8.175 ;
        RECT 65.300 5.960 66.755 8.585 ;
        RECT 59.270 20.660 60.790 24.195 ;
        RECT 53.470 19.400 54.990 24.195 ;
        RECT 65.300 3.400 66.820 7.480 ;
        RECT 67.785 13.100 68.535 22.180 ;
        RECT 61.545 11.000 62.295 22.180 ;
        RECT 51.945 11.000 52.695 20.920 ;
        RECT 97.650 19.220 99.170 21.340 ;
        RECT 99.180 16.235 99.380 17.195 ;
        RECT 97.485 14.360 98.940 17.605 ;
        RECT 91.850 19.220 93.370 21.340 ;
        RECT 91.640 13.715 91.840 17.195 ;
        RECT 92.080 14.360 93.535 17.605 ;
        RECT 97.650 10.620 99.170 12.940 ;
        RECT 99.180 7.835 99.380 8.595 ;
        RECT 97.485 5.540 98.940 9.005 ;
        RECT 91.850 10.620 93.370 12.940 ;
        RECT 91.640 7.415 91.840 8.595 ;
        RECT 92.080 5.540 93.535 9.005 ;
        RECT 86.050 19.220 87.570 21.340 ;
        RECT 87.580 13.295 87.780 17.195 ;
        RECT 85.885 11.420 87.340 17.605 ;
        RECT 80.250 19.220 81.770 21.340 ;
        RECT 80.040 13.295 80.240 17.195 ;
        RECT 80.480 11.420 81.935 17.605 ;
        RECT 86.050 10.620 87.570 12.940 ;
        RECT 87.580 5.735 87.780 8.595 ;
        RECT 85.885 6.380 87.340 9.005 ;
        RECT 91.850 19.820 93.370 24.210 ;
        RECT 97.650 19.820 99.170 24.195 ;
        RECT 85.820 3.400 87.340 7.900 ;
        RECT 88.425 14.360 89.175 21.340 ;
        RECT 94.185 11.420 94.935 21.340 ;
        RECT 99.945 11.420 100.695 21.340 ;
        RECT 21.980 13.295 22.180 14.845 ;
        RECT 32.060 13.295 32.260 14.845 ;
        RECT 73.340 14.555 73.540 15.275 ;
        RECT 82.460 13.295 82.660 14.845 ;
        RECT 22.940 9.935 23.140 10.655 ;
        RECT 31.580 9.935 31.780 13.585 ;
        RECT 67.100 9.935 67.300 16.105 ;
        RECT 82.940 9.935 83.140 13.585 ;
        RECT 16.220 12.875 16.420 16.525 ;
        RECT 45.500 16.235 45.700 16.955 ;
        RECT 18.140 12.035 18.340 12.755 ;
        RECT 34.460 12.035 34.660 14.005 ;
        RECT 4.905 5.585 5.655 18.195 ;
        RECT 27.945 17.085 28.695 21.295 ;
        RECT 18.825 18.605 19.575 20.295 ;
        RECT 38.985 5.585 39.735 20.295 ;
        RECT 16.700 14.975 16.900 22.135 ;
        RECT 45.980 7.835 46.180 15.265 ;
        RECT 55.580 14.975 55.780 15.695 ;
        RECT 96.380 14.975 96.580 16.525 ;
        RECT 7.580 10.625 7.780 14.425 ;
        RECT 40.220 7.415 40.420 14.425 ;
        RECT 57.500 14.135 57.700 15.685 ;
        RECT 85.340 13.715 85.540 14.435 ;
        RECT 1.820 6.575 2.020 7.295 ;
        RECT 44.540 6.995 44.740 12.895 ;
        RECT 13.340 4.895 13.540 5.615 ;
        RECT 45.020 4.895 45.220 21.295 ;
        RECT 62.985 5.585 63.735 8.955 ;
        RECT 78.825 7.845 79.575 21.295 ;
        RECT 69.705 15.825 70.455 22.135 ;
        RECT 89.865 5.585 90.615 16.935 ;
        RECT 57.980 6.995 58.180 22.135 ;
        RECT 96.860 6.995 97.060 8.125 ;
        RECT 57.020 10.775 57.220 12.475 ;
        RECT 91.100 7.415 91.300 11.065 ;
        RECT 56.060 7.415 56.260 9.805 ;
        RECT 95.420 9.515 95.620 12.895 ;
        RECT 64.220 7.415 64.420 12.325 ;
        RECT 95.900 12.035 96.100 21.295 ;
        RECT 2.425 16.020 4.275 17.575 ;
        RECT 2.590 17.835 4.110 18.035 ;
        RECT 2.380 15.520 2.580 15.810 ;
        RECT 8.225 16.020 10.075 17.575 ;
        RECT 8.390 17.835 9.910 18.035 ;
        RECT 9.920 15.520 10.120 15.810 ;
        RECT 2.425 7.940 4.275 9.495 ;
        RECT 2.590 9.755 4.110 9.955 ;
        RECT 2.380 7.440 2.580 7.730 ;
        RECT 8.225 7.940 10.075 9.495 ;
        RECT 8.390 9.755 9.910 9.955 ;
        RECT 9.920 7.440 10.120 7.730 ;
        RECT 14.025 16.020 15.875 17.575 ;
        RECT 14.190 17.835 15.710 18.035 ;
        RECT 13.980 15.520 14.180 15.810 ;
        RECT 19.825 16.020 21.675 17.575 ;
        RECT 19.990 17.835 21.510 18.035 ;
        RECT 21.520 15.520 21.720 15.810 ;
        RECT 14.025 7.940 15.875 9.495 ;
        RECT 14.190 9.755 15.710 9.955 ;
        RECT 13.980 7.440 14.180 7.730 ;
        RECT 13.980 5.735 14.180 6.025 ;
        RECT 8.390 23.995 9.910 24.195 ;
        RECT 2.590 23.995 4.110 24.195 ;
        RECT 14.420 3.400 15.940 3.600 ;
        RECT 3.250 18.560 3.450 20.080 ;
        RECT 2.380 12.875 2.580 13.165 ;
        RECT 3.445 13.520 3.645 15.040 ;
        RECT 9.050 20.660 9.250 22.180 ;
        RECT 9.920 12.455 10.120 12.745 ;
        RECT 8.850 13.520 9.050 15.040 ;
        RECT 3.250 10.580 3.450 12.100 ;
        RECT 2.380 6.575 2.580 6.865 ;
        RECT 3.445 5.540 3.645 7.060 ;
        RECT 9.050 10.580 9.250 12.100 ;
        RECT 9.920 5.315 10.120 5.605 ;
        RECT 8.850 5.540 9.050 7.060 ;
        RECT 14.850 18.560 15.050 20.080 ;
        RECT 13.980 13.295 14.180 13.585 ;
        RECT 14.965 10.580 15.165 12.100 ;
        RECT 20.650 18.560 20.850 20.080 ;
        RECT 21.520 10.355 21.720 10.645 ;
        RECT 20.450 10.580 20.650 12.100 ;
        RECT 15.045 5.540 15.245 7.060 ;
        RECT 10.940 13.520 11.140 15.040 ;
        RECT 10.940 18.560 11.140 20.080 ;
        RECT 12.380 10.580 12.580 12.100 ;
        RECT 12.380 20.660 12.580 22.180 ;
        RECT 6.620 10.580 6.820 12.100 ;
        RECT 6.620 18.560 6.820 20.080 ;
        RECT 21.980 13.295 22.180 13.585 ;
        RECT 22.940 10.355 23.140 10.645 ;
        RECT 16.220 12.875 16.420 13.165 ;
        RECT 18.140 12.455 18.340 12.745 ;
        RECT 5.180 5.540 5.380 7.060 ;
        RECT 19.100 18.560 19.300 20.080 ;
        RECT 16.700 20.660 16.900 22.180 ;
        RECT 7.580 10.580 7.780 12.100 ;
        RECT 1.820 6.575 2.020 6.865 ;
        RECT 13.340 5.315 13.540 5.605 ;
        RECT 46.605 17.405 48.455 18.960 ;
        RECT 46.770 19.220 48.290 19.420 ;
        RECT 48.300 16.905 48.500 17.195 ;
        RECT 40.805 17.405 42.655 18.960 ;
        RECT 40.970 19.220 42.490 19.420 ;
        RECT 40.760 16.905 40.960 17.195 ;
        RECT 46.605 8.805 48.455 10.360 ;
        RECT 46.770 10.620 48.290 10.820 ;
        RECT 48.300 8.305 48.500 8.595 ;
        RECT 40.805 8.805 42.655 10.360 ;
        RECT 40.970 10.620 42.490 10.820 ;
        RECT 40.760 8.305 40.960 8.595 ;
        RECT 35.005 17.405 36.855 18.960 ;
        RECT 35.170 19.220 36.690 19.420 ;
        RECT 36.700 16.905 36.900 17.195 ;
        RECT 29.205 17.405 31.055 18.960 ;
        RECT 29.370 19.220 30.890 19.420 ;
        RECT 29.160 16.905 29.360 17.195 ;
        RECT 35.005 8.805 36.855 10.360 ;
        RECT 35.170 10.620 36.690 10.820 ;
        RECT 36.700 8.305 36.900 8.595 ;
        RECT 36.700 5.735 36.900 6.025 ;
        RECT 40.970 24.010 42.490 24.210 ;
        RECT 46.770 23.995 48.290 24.195 ;
        RECT 34.940 3.400 36.460 3.600 ;
        RECT 47.430 19.820 47.630 21.340 ;
        RECT 48.300 16.235 48.500 16.525 ;
        RECT 47.235 14.360 47.435 15.880 ;
        RECT 41.630 19.820 41.830 21.340 ;
        RECT 40.760 13.715 40.960 14.005 ;
        RECT 41.830 14.360 42.030 15.880 ;
        RECT 47.430 11.420 47.630 12.940 ;
        RECT 48.300 7.835 48.500 8.125 ;
        RECT 47.235 5.540 47.435 7.060 ;
        RECT 41.630 11.420 41.830 12.940 ;
        RECT 40.760 7.415 40.960 7.705 ;
        RECT 41.830 5.540 42.030 7.060 ;
        RECT 35.830 19.820 36.030 21.340 ;
        RECT 36.700 13.295 36.900 13.585 ;
        RECT 35.715 11.420 35.915 12.940 ;
        RECT 30.030 19.820 30.230 21.340 ;
        RECT 29.160 13.295 29.360 13.585 ;
        RECT 30.230 11.420 30.430 12.940 ;
        RECT 35.635 6.380 35.835 7.900 ;
        RECT 37.820 14.360 38.020 15.880 ;
        RECT 37.820 19.820 38.020 21.340 ;
        RECT 43.580 11.420 43.780 12.940 ;
        RECT 43.580 19.820 43.780 21.340 ;
        RECT 49.340 11.420 49.540 12.940 ;
        RECT 49.340 19.820 49.540 21.340 ;
        RECT 32.060 13.295 32.260 13.585 ;
        RECT 31.580 13.295 31.780 13.585 ;
        RECT 45.500 16.235 45.700 16.525 ;
        RECT 34.460 13.715 34.660 14.005 ;
        RECT 39.260 5.540 39.460 7.060 ;
        RECT 28.220 19.820 28.420 21.340 ;
        RECT 44.540 11.420 44.740 12.940 ;
        RECT 45.020 19.820 45.220 21.340 ;
        RECT 45.980 7.835 46.180 8.125 ;
        RECT 40.220 7.415 40.420 7.705 ;
        RECT 53.305 16.785 55.155 18.340 ;
        RECT 53.470 18.600 54.990 18.800 ;
        RECT 53.260 16.285 53.460 16.575 ;
        RECT 59.105 16.785 60.955 18.340 ;
        RECT 59.270 18.600 60.790 18.800 ;
        RECT 60.800 16.285 61.000 16.575 ;
        RECT 53.305 8.385 55.155 9.940 ;
        RECT 53.470 10.200 54.990 10.400 ;
        RECT 53.260 7.885 53.460 8.175 ;
        RECT 59.105 8.385 60.955 9.940 ;
        RECT 59.270 10.200 60.790 10.400 ;
        RECT 60.800 7.885 61.000 8.175 ;
        RECT 64.905 16.785 66.755 18.340 ;
        RECT 65.070 18.600 66.590 18.800 ;
        RECT 64.860 16.285 65.060 16.575 ;
        RECT 70.705 16.785 72.555 18.340 ;
        RECT 70.870 18.600 72.390 18.800 ;
        RECT 72.400 16.285 72.600 16.575 ;
        RECT 64.905 8.385 66.755 9.940 ;
        RECT 65.070 10.200 66.590 10.400 ;
        RECT 64.860 7.885 65.060 8.175 ;
        RECT 64.860 5.735 65.060 6.025 ;
        RECT 59.270 23.995 60.790 24.195 ;
        RECT 53.470 23.995 54.990 24.195 ;
        RECT 65.300 3.400 66.820 3.600 ;
        RECT 54.130 19.400 54.330 20.920 ;
        RECT 53.260 14.975 53.460 15.265 ;
        RECT 54.325 13.100 54.525 14.620 ;
        RECT 59.930 20.660 60.130 22.180 ;
        RECT 60.800 15.395 61.000 15.685 ;
        RECT 59.730 13.100 59.930 14.620 ;
        RECT 54.130 11.000 54.330 12.520 ;
        RECT 53.260 7.415 53.460 7.705 ;
        RECT 54.325 5.540 54.525 7.060 ;
        RECT 59.930 11.000 60.130 12.520 ;
        RECT 60.800 7.415 61.000 7.705 ;
        RECT 59.730 5.540 59.930 7.060 ;
        RECT 65.730 20.660 65.930 22.180 ;
        RECT 64.860 15.815 65.060 16.105 ;
        RECT 65.845 11.000 66.045 12.520 ;
        RECT 71.530 20.660 71.730 22.180 ;
        RECT 72.400 14.975 72.600 15.265 ;
        RECT 71.330 11.000 71.530 12.520 ;
        RECT 65.925 5.960 66.125 7.480 ;
        RECT 68.060 13.100 68.260 14.620 ;
        RECT 68.060 20.660 68.260 22.180 ;
        RECT 61.820 11.000 62.020 12.520 ;
        RECT 61.820 20.660 62.020 22.180 ;
        RECT 52.220 11.000 52.420 12.520 ;
        RECT 52.220 19.400 52.420 20.920 ;
        RECT 67.100 15.815 67.300 16.105 ;
        RECT 73.340 14.975 73.540 15.265 ;
        RECT 55.580 14.975 55.780 15.265 ;
        RECT 57.500 15.395 57.700 15.685 ;
        RECT 63.260 5.540 63.460 7.060 ;
        RECT 69.980 20.660 70.180 22.180 ;
        RECT 57.980 20.660 58.180 22.180 ;
        RECT 57.020 11.000 57.220 12.520 ;
        RECT 56.060 7.415 56.260 7.705 ;
        RECT 64.220 7.415 64.420 7.705 ;
        RECT 97.485 17.405 99.335 18.960 ;
        RECT 97.650 19.220 99.170 19.420 ;
        RECT 99.180 16.905 99.380 17.195 ;
        RECT 91.685 17.405 93.535 18.960 ;
        RECT 91.850 19.220 93.370 19.420 ;
        RECT 91.640 16.905 91.840 17.195 ;
        RECT 97.485 8.805 99.335 10.360 ;
        RECT 97.650 10.620 99.170 10.820 ;
        RECT 99.180 8.305 99.380 8.595 ;
        RECT 91.685 8.805 93.535 10.360 ;
        RECT 91.850 10.620 93.370 10.820 ;
        RECT 91.640 8.305 91.840 8.595 ;
        RECT 85.885 17.405 87.735 18.960 ;
        RECT 86.050 19.220 87.570 19.420 ;
        RECT 87.580 16.905 87.780 17.195 ;
        RECT 80.085 17.405 81.935 18.960 ;
        RECT 80.250 19.220 81.770 19.420 ;
        RECT 80.040 16.905 80.240 17.195 ;
        RECT 85.885 8.805 87.735 10.360 ;
        RECT 86.050 10.620 87.570 10.820 ;
        RECT 87.580 8.305 87.780 8.595 ;
        RECT 87.580 5.735 87.780 6.025 ;
        RECT 91.850 24.010 93.370 24.210 ;
        RECT 97.650 23.995 99.170 24.195 ;
        RECT 85.820 3.400 87.340 3.600 ;
        RECT 98.310 19.820 98.510 21.340 ;
        RECT 99.180 16.235 99.380 16.525 ;
        RECT 98.115 14.360 98.315 15.880 ;
        RECT 92.510 19.820 92.710 21.340 ;
        RECT 91.640 13.715 91.840 14.005 ;
        RECT 92.710 14.360 92.910 15.880 ;
        RECT 98.310 11.420 98.510 12.940 ;
        RECT 99.180 7.835 99.380 8.125 ;
        RECT 98.115 5.540 98.315 7.060 ;
        RECT 92.510 11.420 92.710 12.940 ;
        RECT 91.640 7.415 91.840 7.705 ;
        RECT 92.710 5.540 92.910 7.060 ;
        RECT 86.710 19.820 86.910 21.340 ;
        RECT 87.580 13.295 87.780 13.585 ;
        RECT 86.595 11.420 86.795 12.940 ;
        RECT 80.910 19.820 81.110 21.340 ;
        RECT 80.040 13.295 80.240 13.585 ;
        RECT 81.110 11.420 81.310 12.940 ;
        RECT 86.515 6.380 86.715 7.900 ;
        RECT 88.700 14.360 88.900 15.880 ;
        RECT 88.700 19.820 88.900 21.340 ;
        RECT 94.460 11.420 94.660 12.940 ;
        RECT 94.460 19.820 94.660 21.340 ;
        RECT 100.220 11.420 100.420 12.940 ;
        RECT 100.220 19.820 100.420 21.340 ;
        RECT 82.940 13.295 83.140 13.585 ;
        RECT 82.460 13.295 82.660 13.585 ;
        RECT 96.380 16.235 96.580 16.525 ;
        RECT 85.340 13.715 85.540 14.005 ;
        RECT 90.140 5.540 90.340 7.060 ;
        RECT 79.100 19.820 79.300 21.340 ;
        RECT 95.420 11.420 95.620 12.940 ;
        RECT 95.900 19.820 96.100 21.340 ;
        RECT 96.860 7.835 97.060 8.125 ;
        RECT 91.100 7.415 91.300 7.705 ;
      LAYER Metal3 ;
        RECT 21.935 14.600 82.705 14.800 ;
        RECT 22.895 9.980 83.185 10.180 ;
        RECT 16.175 16.280 45.745 16.480 ;
        RECT 18.095 12.080 34.705 12.280 ;
        RECT 4.930 17.120 28.670 18.160 ;
        RECT 18.850 19.220 39.710 20.260 ;
        RECT 16.655 15.020 96.625 15.220 ;
        RECT 7.535 14.180 85.585 14.380 ;
        RECT 1.775 7.040 44.785 7.240 ;
        RECT 13.295 4.940 45.265 5.140 ;
        RECT 63.010 7.880 79.550 8.920 ;
        RECT 69.730 15.860 90.590 16.900 ;
        RECT 57.935 7.040 97.105 7.240 ;
        RECT 56.975 10.820 91.345 11.020 ;
        RECT 56.015 9.560 95.665 9.760 ;
        RECT 64.175 12.080 96.145 12.280 ;
        RECT 13.980 5.735 14.180 6.025 ;
        RECT 36.700 5.735 36.900 6.025 ;
        RECT 64.860 5.735 65.060 6.025 ;
        RECT 87.580 5.735 87.780 6.025 ;
  END
END cml_dff_dup_nx1_i1p5

END LIBRARY
