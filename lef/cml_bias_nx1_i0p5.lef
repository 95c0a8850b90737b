# written by gleam-gen from the plan of cml_bias_nx1_i0p5
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_bias_nx1_i0p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_bias_nx1_i0p5 0 0 ;
  SIZE 133.920 BY 26.880 ;
  SYMMETRY X Y ;
  PIN VBT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.780 133.920 5.980 ;
    END
  END VBT
  PIN GND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 25.380 133.920 26.880 ;
    END
  END GND
  PIN VEE
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 133.920 1.500 ;
    END
  END VEE
  OBS
      LAYER Metal1 ;
        RECT 0.200 6.055 31.000 6.555 ;
        RECT 0.200 21.980 31.000 22.480 ;
        RECT 0.200 0.000 0.700 22.480 ;
        RECT 30.500 0.000 31.000 22.480 ;
        RECT 23.580 0.750 24.540 1.800 ;
        RECT 2.335 9.160 25.825 9.320 ;
        RECT 2.335 14.620 20.025 14.780 ;
        RECT 24.295 12.940 26.695 13.100 ;
        RECT 3.205 13.360 20.895 13.520 ;
        RECT 3.205 20.500 20.895 20.660 ;
        RECT 3.400 8.740 20.895 8.900 ;
        RECT 3.400 14.200 21.090 14.360 ;
        RECT 22.465 7.060 26.890 7.220 ;
        RECT 31.400 6.055 47.800 6.555 ;
        RECT 31.400 21.980 47.800 22.480 ;
        RECT 31.400 0.000 31.900 22.480 ;
        RECT 47.300 0.000 47.800 22.480 ;
        RECT 33.535 15.880 43.345 16.040 ;
        RECT 34.405 20.920 39.215 21.080 ;
        RECT 34.600 15.460 38.065 15.620 ;
        RECT 40.205 19.240 47.075 19.400 ;
        RECT 40.005 15.040 42.865 15.200 ;
        RECT 34.600 7.900 36.145 8.900 ;
        RECT 35.855 12.520 37.105 13.520 ;
        RECT 32.145 19.660 41.905 20.660 ;
        RECT 32.975 9.160 33.825 9.320 ;
        RECT 32.495 13.780 34.695 14.780 ;
        RECT 32.495 19.240 34.020 19.400 ;
        RECT 48.200 6.055 73.240 6.555 ;
        RECT 48.200 21.980 73.240 22.480 ;
        RECT 48.200 0.000 48.700 22.480 ;
        RECT 72.740 0.000 73.240 22.480 ;
        RECT 48.920 0.750 49.220 2.430 ;
        RECT 48.920 23.210 49.220 26.130 ;
        RECT 63.410 0.750 63.710 3.680 ;
        RECT 63.000 8.740 70.265 10.580 ;
        RECT 55.310 10.840 69.090 11.000 ;
        RECT 60.815 17.140 69.090 17.300 ;
        RECT 57.005 20.500 61.775 20.660 ;
        RECT 58.090 10.000 59.870 10.580 ;
        RECT 51.195 16.300 59.870 16.880 ;
        RECT 50.335 15.880 53.905 16.040 ;
        RECT 57.005 15.880 68.895 16.040 ;
        RECT 62.805 20.920 68.895 21.080 ;
        RECT 49.775 20.500 51.495 21.500 ;
        RECT 61.295 7.060 62.625 8.480 ;
        RECT 61.295 14.200 63.095 15.620 ;
        RECT 51.400 8.320 59.665 9.740 ;
        RECT 50.335 10.840 52.945 11.000 ;
        RECT 51.000 14.200 53.425 15.620 ;
        RECT 53.135 20.500 55.960 20.660 ;
        RECT 73.640 6.055 110.200 6.555 ;
        RECT 73.640 21.980 110.200 22.480 ;
        RECT 73.640 0.000 74.140 22.480 ;
        RECT 109.700 0.000 110.200 22.480 ;
        RECT 74.360 23.210 74.660 26.130 ;
        RECT 83.800 23.210 84.100 26.130 ;
        RECT 88.235 9.160 106.335 9.740 ;
        RECT 88.235 15.040 106.335 15.620 ;
        RECT 82.435 8.320 105.065 8.900 ;
        RECT 87.375 14.200 106.140 14.780 ;
        RECT 88.040 19.240 106.140 19.820 ;
        RECT 94.045 20.080 95.665 20.240 ;
        RECT 80.975 7.900 82.980 8.060 ;
        RECT 80.975 12.940 84.350 13.940 ;
        RECT 82.725 20.080 92.455 21.080 ;
        RECT 110.600 6.055 133.720 6.555 ;
        RECT 110.600 21.980 133.720 22.480 ;
        RECT 110.600 0.000 111.100 22.480 ;
        RECT 133.220 0.000 133.720 22.480 ;
        RECT 111.320 0.750 111.620 5.325 ;
        RECT 123.740 0.750 124.040 5.325 ;
        RECT 119.405 14.200 119.970 14.360 ;
        RECT 123.215 9.580 124.625 9.740 ;
        RECT 123.215 12.940 125.495 13.940 ;
        RECT 123.695 20.500 126.005 20.660 ;
        RECT 121.775 7.060 122.955 8.060 ;
        RECT 121.775 14.620 123.025 15.620 ;
        RECT 122.735 19.240 125.495 20.240 ;
        RECT 120.445 8.320 125.690 9.320 ;
        RECT 117.935 15.880 124.625 16.040 ;
        RECT 119.200 19.240 121.105 19.820 ;
        RECT 112.450 20.920 114.140 21.500 ;
        RECT 126.575 8.740 132.995 9.740 ;
        RECT 125.400 14.620 126.865 15.620 ;
        RECT 119.125 9.580 119.690 9.740 ;
        RECT 25.625 12.245 27.475 12.485 ;
        RECT 25.575 9.975 27.525 10.215 ;
        RECT 26.200 10.450 26.900 12.005 ;
        RECT 26.405 12.260 26.695 12.470 ;
        RECT 25.575 9.950 25.785 10.240 ;
        RECT 19.825 19.910 21.675 20.150 ;
        RECT 19.775 17.640 21.725 17.880 ;
        RECT 20.400 18.115 21.100 19.670 ;
        RECT 20.605 19.925 20.895 20.135 ;
        RECT 19.775 17.615 19.985 17.905 ;
        RECT 14.025 12.245 15.875 12.485 ;
        RECT 13.975 9.975 15.925 10.215 ;
        RECT 14.600 10.450 15.300 12.005 ;
        RECT 14.805 12.260 15.095 12.470 ;
        RECT 13.975 9.950 14.185 10.240 ;
        RECT 2.425 12.245 4.275 12.485 ;
        RECT 2.375 9.975 4.325 10.215 ;
        RECT 3.000 10.450 3.700 12.005 ;
        RECT 3.205 12.260 3.495 12.470 ;
        RECT 2.375 9.950 2.585 10.240 ;
        RECT 8.225 12.245 10.075 12.485 ;
        RECT 8.175 9.975 10.125 10.215 ;
        RECT 8.800 10.450 9.500 12.005 ;
        RECT 9.005 12.260 9.295 12.470 ;
        RECT 8.175 9.950 8.385 10.240 ;
        RECT 8.225 19.910 10.075 20.150 ;
        RECT 8.175 17.640 10.125 17.880 ;
        RECT 8.800 18.115 9.500 19.670 ;
        RECT 9.005 19.925 9.295 20.135 ;
        RECT 8.175 17.615 8.385 17.905 ;
        RECT 2.425 19.910 4.275 20.150 ;
        RECT 2.375 17.640 4.325 17.880 ;
        RECT 3.000 18.115 3.700 19.670 ;
        RECT 3.205 19.925 3.495 20.135 ;
        RECT 2.375 17.615 2.585 17.905 ;
        RECT 14.025 19.910 15.875 20.150 ;
        RECT 13.975 17.640 15.925 17.880 ;
        RECT 14.600 18.115 15.300 19.670 ;
        RECT 14.805 19.925 15.095 20.135 ;
        RECT 13.975 17.615 14.185 17.905 ;
        RECT 19.825 12.245 21.675 12.485 ;
        RECT 19.775 9.975 21.725 10.215 ;
        RECT 20.400 10.450 21.100 12.005 ;
        RECT 20.605 12.260 20.895 12.470 ;
        RECT 19.775 9.950 19.985 10.240 ;
        RECT 20.600 1.720 20.900 2.680 ;
        RECT 22.460 1.720 22.760 2.680 ;
        RECT 20.605 2.095 20.895 2.305 ;
        RECT 22.465 2.095 22.755 2.305 ;
        RECT 23.580 1.500 24.540 1.800 ;
        RECT 23.580 5.020 24.540 5.320 ;
        RECT 23.915 5.065 24.205 5.275 ;
        RECT 26.445 12.875 26.655 13.165 ;
        RECT 25.575 9.095 25.785 9.385 ;
        RECT 26.640 6.995 26.850 7.285 ;
        RECT 20.645 20.435 20.855 20.725 ;
        RECT 19.775 14.555 19.985 14.845 ;
        RECT 20.840 14.135 21.050 14.425 ;
        RECT 14.845 13.295 15.055 13.585 ;
        RECT 13.975 9.095 14.185 9.385 ;
        RECT 15.040 8.675 15.250 8.965 ;
        RECT 3.245 13.295 3.455 13.585 ;
        RECT 2.375 9.095 2.585 9.385 ;
        RECT 3.440 8.675 3.650 8.965 ;
        RECT 9.045 13.295 9.255 13.585 ;
        RECT 8.175 9.095 8.385 9.385 ;
        RECT 9.240 8.675 9.450 8.965 ;
        RECT 9.045 20.435 9.255 20.725 ;
        RECT 8.175 14.555 8.385 14.845 ;
        RECT 9.240 14.135 9.450 14.425 ;
        RECT 3.245 20.435 3.455 20.725 ;
        RECT 2.375 14.555 2.585 14.845 ;
        RECT 3.440 14.135 3.650 14.425 ;
        RECT 14.845 20.435 15.055 20.725 ;
        RECT 13.975 14.555 14.185 14.845 ;
        RECT 15.040 14.135 15.250 14.425 ;
        RECT 20.645 13.295 20.855 13.585 ;
        RECT 19.775 9.095 19.985 9.385 ;
        RECT 20.645 8.675 20.855 8.965 ;
        RECT 22.505 6.995 22.715 7.285 ;
        RECT 23.955 6.995 24.165 7.285 ;
        RECT 18.615 9.095 18.825 9.385 ;
        RECT 18.615 14.555 18.825 14.845 ;
        RECT 19.095 13.295 19.305 13.585 ;
        RECT 19.095 20.435 19.305 20.725 ;
        RECT 4.695 8.675 4.905 8.965 ;
        RECT 4.695 14.135 4.905 14.425 ;
        RECT 23.415 9.095 23.625 9.385 ;
        RECT 24.855 12.875 25.065 13.165 ;
        RECT 13.335 13.295 13.545 13.585 ;
        RECT 33.625 18.580 35.475 18.820 ;
        RECT 33.575 16.310 35.525 16.550 ;
        RECT 34.200 16.785 34.900 18.340 ;
        RECT 34.405 18.595 34.695 18.805 ;
        RECT 33.575 16.285 33.785 16.575 ;
        RECT 39.425 18.580 41.275 18.820 ;
        RECT 39.375 16.310 41.325 16.550 ;
        RECT 40.000 16.785 40.700 18.340 ;
        RECT 40.205 18.595 40.495 18.805 ;
        RECT 41.115 16.285 41.325 16.575 ;
        RECT 33.625 12.060 35.475 12.300 ;
        RECT 33.575 9.790 35.525 10.030 ;
        RECT 34.200 10.265 34.900 11.820 ;
        RECT 34.200 12.075 34.900 12.285 ;
        RECT 33.575 9.765 33.785 10.055 ;
        RECT 32.140 23.210 32.440 23.670 ;
        RECT 38.920 23.210 39.220 23.670 ;
        RECT 32.145 23.335 32.435 23.545 ;
        RECT 38.925 23.335 39.215 23.545 ;
        RECT 40.000 23.210 40.300 23.670 ;
        RECT 46.780 23.210 47.080 23.670 ;
        RECT 40.005 23.335 40.295 23.545 ;
        RECT 46.785 23.335 47.075 23.545 ;
        RECT 34.445 20.855 34.655 21.145 ;
        RECT 33.575 15.815 33.785 16.105 ;
        RECT 34.640 15.395 34.850 15.685 ;
        RECT 40.245 19.175 40.455 19.465 ;
        RECT 41.115 15.815 41.325 16.105 ;
        RECT 40.045 14.975 40.255 15.265 ;
        RECT 34.445 13.930 34.655 14.630 ;
        RECT 33.575 9.095 33.785 9.385 ;
        RECT 34.640 8.050 34.850 8.750 ;
        RECT 32.185 19.810 32.395 20.510 ;
        RECT 38.965 20.855 39.175 21.145 ;
        RECT 40.045 19.810 40.255 20.510 ;
        RECT 46.825 19.175 47.035 19.465 ;
        RECT 33.250 19.215 33.950 19.425 ;
        RECT 35.895 8.050 36.105 8.750 ;
        RECT 35.895 12.670 36.105 13.370 ;
        RECT 36.855 12.670 37.065 13.370 ;
        RECT 36.855 19.810 37.065 20.510 ;
        RECT 33.015 9.095 33.225 9.385 ;
        RECT 33.015 13.930 33.225 14.630 ;
        RECT 32.535 13.930 32.745 14.630 ;
        RECT 32.535 19.175 32.745 19.465 ;
        RECT 43.095 15.815 43.305 16.105 ;
        RECT 38.295 20.855 38.505 21.145 ;
        RECT 37.815 15.395 38.025 15.685 ;
        RECT 43.575 19.175 43.785 19.465 ;
        RECT 42.615 14.975 42.825 15.265 ;
        RECT 41.655 19.810 41.865 20.510 ;
        RECT 50.425 19.910 52.275 20.150 ;
        RECT 50.375 17.640 52.325 17.880 ;
        RECT 51.000 18.115 51.700 19.670 ;
        RECT 51.000 19.925 51.700 20.135 ;
        RECT 50.375 17.615 50.585 17.905 ;
        RECT 56.225 19.910 58.075 20.150 ;
        RECT 56.175 17.640 58.125 17.880 ;
        RECT 56.800 18.115 57.500 19.670 ;
        RECT 57.005 19.925 57.295 20.135 ;
        RECT 57.915 17.615 58.125 17.905 ;
        RECT 62.025 13.700 63.875 13.940 ;
        RECT 61.975 11.430 63.925 11.670 ;
        RECT 62.600 11.905 63.300 13.460 ;
        RECT 62.395 13.715 63.505 13.925 ;
        RECT 61.975 11.405 62.185 11.695 ;
        RECT 50.425 13.700 52.275 13.940 ;
        RECT 50.375 11.430 52.325 11.670 ;
        RECT 51.000 11.905 51.700 13.460 ;
        RECT 50.590 13.715 52.110 13.925 ;
        RECT 50.375 11.405 50.585 11.695 ;
        RECT 67.825 19.910 69.675 20.150 ;
        RECT 67.775 17.640 69.725 17.880 ;
        RECT 68.400 18.115 69.100 19.670 ;
        RECT 68.605 19.925 68.895 20.135 ;
        RECT 67.775 17.615 67.985 17.905 ;
        RECT 67.825 13.700 69.675 13.940 ;
        RECT 67.775 11.430 69.725 11.670 ;
        RECT 68.400 11.905 69.100 13.460 ;
        RECT 68.605 13.715 68.895 13.925 ;
        RECT 67.775 11.405 67.985 11.695 ;
        RECT 62.025 19.910 63.875 20.150 ;
        RECT 61.975 17.640 63.925 17.880 ;
        RECT 62.600 18.115 63.300 19.670 ;
        RECT 62.805 19.925 63.095 20.135 ;
        RECT 61.975 17.615 62.185 17.905 ;
        RECT 56.225 13.700 58.075 13.940 ;
        RECT 56.175 11.430 58.125 11.670 ;
        RECT 56.800 11.905 57.500 13.460 ;
        RECT 57.005 13.715 57.295 13.925 ;
        RECT 56.175 11.405 56.385 11.695 ;
        RECT 48.920 1.720 49.220 2.430 ;
        RECT 58.290 1.720 58.590 2.430 ;
        RECT 58.335 1.725 58.545 2.425 ;
        RECT 48.920 23.210 49.220 23.670 ;
        RECT 61.480 23.210 61.780 23.670 ;
        RECT 61.485 23.335 61.775 23.545 ;
        RECT 59.370 3.365 59.670 5.325 ;
        RECT 62.330 3.365 62.630 5.325 ;
        RECT 59.415 3.790 59.625 4.900 ;
        RECT 62.375 3.790 62.585 4.900 ;
        RECT 63.410 1.720 63.710 3.680 ;
        RECT 69.970 1.720 70.270 3.680 ;
        RECT 70.015 1.940 70.225 3.460 ;
        RECT 51.245 20.650 51.455 21.350 ;
        RECT 50.375 15.815 50.585 16.105 ;
        RECT 51.195 16.485 51.895 16.695 ;
        RECT 57.045 20.435 57.255 20.725 ;
        RECT 57.915 15.815 58.125 16.105 ;
        RECT 56.600 16.485 57.300 16.695 ;
        RECT 62.845 14.355 63.055 15.465 ;
        RECT 61.975 10.775 62.185 11.065 ;
        RECT 63.040 8.900 63.250 10.420 ;
        RECT 51.040 14.355 51.660 15.465 ;
        RECT 50.375 10.775 50.585 11.065 ;
        RECT 51.440 8.475 51.650 9.585 ;
        RECT 68.645 20.855 68.855 21.145 ;
        RECT 67.775 17.075 67.985 17.365 ;
        RECT 68.840 17.075 69.050 17.365 ;
        RECT 68.645 15.815 68.855 16.105 ;
        RECT 67.775 10.775 67.985 11.065 ;
        RECT 68.840 10.775 69.050 11.065 ;
        RECT 62.845 20.855 63.055 21.145 ;
        RECT 61.975 17.075 62.185 17.365 ;
        RECT 63.040 17.075 63.250 17.365 ;
        RECT 57.045 15.815 57.255 16.105 ;
        RECT 56.175 10.775 56.385 11.065 ;
        RECT 57.240 10.775 57.450 11.065 ;
        RECT 58.090 10.185 58.790 10.395 ;
        RECT 61.525 20.435 61.735 20.725 ;
        RECT 59.415 8.475 59.625 9.585 ;
        RECT 62.375 7.215 62.585 8.325 ;
        RECT 70.015 8.900 70.225 10.420 ;
        RECT 54.440 20.475 55.960 20.685 ;
        RECT 65.175 10.775 65.385 11.065 ;
        RECT 65.175 17.075 65.385 17.365 ;
        RECT 60.855 17.075 61.065 17.365 ;
        RECT 60.855 20.435 61.065 20.725 ;
        RECT 59.170 10.185 59.870 10.395 ;
        RECT 59.170 16.485 59.870 16.695 ;
        RECT 65.655 15.815 65.865 16.105 ;
        RECT 65.655 20.855 65.865 21.145 ;
        RECT 61.335 7.215 61.545 8.325 ;
        RECT 61.335 14.355 61.545 15.465 ;
        RECT 52.695 10.775 52.905 11.065 ;
        RECT 52.695 14.355 52.905 15.465 ;
        RECT 53.175 14.355 53.385 15.465 ;
        RECT 53.175 20.435 53.385 20.725 ;
        RECT 64.695 8.900 64.905 10.420 ;
        RECT 53.655 15.815 53.865 16.105 ;
        RECT 64.215 15.815 64.425 16.105 ;
        RECT 49.815 20.650 50.025 21.350 ;
        RECT 81.665 12.255 83.515 12.495 ;
        RECT 81.615 9.985 83.565 10.225 ;
        RECT 82.240 10.460 82.940 12.015 ;
        RECT 82.035 12.270 83.145 12.480 ;
        RECT 81.615 9.960 81.825 10.250 ;
        RECT 99.065 18.700 100.915 18.940 ;
        RECT 99.015 16.430 100.965 16.670 ;
        RECT 99.640 16.905 100.340 18.460 ;
        RECT 99.640 18.715 100.340 18.925 ;
        RECT 99.015 16.405 99.225 16.695 ;
        RECT 104.865 12.255 106.715 12.495 ;
        RECT 104.815 9.985 106.765 10.225 ;
        RECT 105.440 10.460 106.140 12.015 ;
        RECT 105.440 12.270 106.140 12.480 ;
        RECT 104.815 9.960 105.025 10.250 ;
        RECT 93.265 12.255 95.115 12.495 ;
        RECT 93.215 9.985 95.165 10.225 ;
        RECT 93.840 10.460 94.540 12.015 ;
        RECT 93.840 12.270 94.540 12.480 ;
        RECT 93.215 9.960 93.425 10.250 ;
        RECT 99.065 12.255 100.915 12.495 ;
        RECT 99.015 9.985 100.965 10.225 ;
        RECT 99.640 10.460 100.340 12.015 ;
        RECT 99.640 12.270 100.340 12.480 ;
        RECT 99.015 9.960 99.225 10.250 ;
        RECT 87.465 12.255 89.315 12.495 ;
        RECT 87.415 9.985 89.365 10.225 ;
        RECT 88.040 10.460 88.740 12.015 ;
        RECT 88.040 12.270 88.740 12.480 ;
        RECT 87.415 9.960 87.625 10.250 ;
        RECT 104.865 18.700 106.715 18.940 ;
        RECT 104.815 16.430 106.765 16.670 ;
        RECT 105.440 16.905 106.140 18.460 ;
        RECT 105.440 18.715 106.140 18.925 ;
        RECT 104.815 16.405 105.025 16.695 ;
        RECT 87.465 18.700 89.315 18.940 ;
        RECT 87.415 16.430 89.365 16.670 ;
        RECT 88.040 16.905 88.740 18.460 ;
        RECT 88.040 18.715 88.740 18.925 ;
        RECT 87.415 16.405 87.625 16.695 ;
        RECT 93.265 18.700 95.115 18.940 ;
        RECT 93.215 16.430 95.165 16.670 ;
        RECT 93.840 16.905 94.540 18.460 ;
        RECT 94.045 18.715 94.335 18.925 ;
        RECT 93.215 16.405 93.425 16.695 ;
        RECT 74.360 23.210 74.660 24.170 ;
        RECT 82.720 23.210 83.020 24.170 ;
        RECT 82.765 23.340 82.975 24.040 ;
        RECT 83.800 23.210 84.100 24.170 ;
        RECT 92.160 23.210 92.460 24.170 ;
        RECT 92.205 23.340 92.415 24.040 ;
        RECT 82.280 13.090 82.900 13.790 ;
        RECT 81.615 7.835 81.825 8.125 ;
        RECT 82.435 8.505 83.135 8.715 ;
        RECT 99.640 19.425 100.340 19.635 ;
        RECT 99.015 14.345 99.225 14.635 ;
        RECT 99.835 15.225 100.535 15.435 ;
        RECT 105.440 14.385 106.140 14.595 ;
        RECT 104.815 8.465 105.025 8.755 ;
        RECT 105.635 9.345 106.335 9.555 ;
        RECT 93.840 14.385 94.540 14.595 ;
        RECT 93.215 8.465 93.425 8.755 ;
        RECT 94.035 9.345 94.735 9.555 ;
        RECT 99.640 14.385 100.340 14.595 ;
        RECT 99.015 8.465 99.225 8.755 ;
        RECT 99.835 9.345 100.535 9.555 ;
        RECT 88.040 14.385 88.740 14.595 ;
        RECT 87.415 8.465 87.625 8.755 ;
        RECT 88.235 9.345 88.935 9.555 ;
        RECT 105.440 19.425 106.140 19.635 ;
        RECT 104.815 14.345 105.025 14.635 ;
        RECT 105.635 15.225 106.335 15.435 ;
        RECT 88.040 19.425 88.740 19.635 ;
        RECT 87.415 14.345 87.625 14.635 ;
        RECT 88.235 15.225 88.935 15.435 ;
        RECT 94.085 20.015 94.295 20.305 ;
        RECT 93.215 14.345 93.425 14.635 ;
        RECT 94.035 15.225 94.735 15.435 ;
        RECT 82.765 20.230 82.975 20.930 ;
        RECT 92.205 20.230 92.415 20.930 ;
        RECT 96.130 9.345 96.830 9.555 ;
        RECT 96.130 15.225 96.830 15.435 ;
        RECT 90.850 8.505 91.550 8.715 ;
        RECT 90.850 14.385 91.550 14.595 ;
        RECT 101.410 14.385 102.110 14.595 ;
        RECT 101.410 19.425 102.110 19.635 ;
        RECT 81.015 7.835 81.225 8.125 ;
        RECT 81.015 13.090 81.225 13.790 ;
        RECT 83.690 13.090 84.310 13.790 ;
        RECT 83.690 20.230 84.310 20.930 ;
        RECT 89.890 15.225 90.590 15.435 ;
        RECT 86.775 8.465 86.985 8.755 ;
        RECT 95.415 20.015 95.625 20.305 ;
        RECT 84.650 20.230 85.270 20.930 ;
        RECT 118.625 18.700 120.475 18.940 ;
        RECT 118.575 16.430 120.525 16.670 ;
        RECT 119.200 16.905 119.900 18.460 ;
        RECT 119.200 18.715 119.900 18.925 ;
        RECT 118.575 16.405 118.785 16.695 ;
        RECT 118.625 12.280 120.475 12.520 ;
        RECT 118.575 10.010 120.525 10.250 ;
        RECT 119.200 10.485 119.900 12.040 ;
        RECT 119.405 12.295 119.695 12.505 ;
        RECT 118.575 9.985 118.785 10.275 ;
        RECT 124.425 18.700 126.275 18.940 ;
        RECT 124.375 16.430 126.325 16.670 ;
        RECT 125.000 16.905 125.700 18.460 ;
        RECT 125.000 18.715 125.700 18.925 ;
        RECT 124.375 16.405 124.585 16.695 ;
        RECT 124.425 12.280 126.275 12.520 ;
        RECT 124.375 10.010 126.325 10.250 ;
        RECT 125.000 10.485 125.700 12.040 ;
        RECT 125.000 12.295 125.700 12.505 ;
        RECT 124.375 9.985 124.585 10.275 ;
        RECT 113.640 23.210 113.940 24.170 ;
        RECT 119.400 23.210 119.700 24.170 ;
        RECT 113.685 23.340 113.895 24.040 ;
        RECT 119.445 23.340 119.655 24.040 ;
        RECT 111.320 4.365 111.620 5.325 ;
        RECT 119.120 4.365 119.420 5.325 ;
        RECT 119.125 4.740 119.415 4.950 ;
        RECT 120.440 3.365 120.740 5.325 ;
        RECT 122.660 3.365 122.960 5.325 ;
        RECT 120.485 3.995 120.695 4.695 ;
        RECT 122.705 3.995 122.915 4.695 ;
        RECT 123.740 4.365 124.040 5.325 ;
        RECT 132.700 4.365 133.000 5.325 ;
        RECT 132.745 4.495 132.955 5.195 ;
        RECT 119.200 19.425 119.900 19.635 ;
        RECT 118.575 15.815 118.785 16.105 ;
        RECT 119.445 14.135 119.655 14.425 ;
        RECT 119.165 9.515 119.375 9.805 ;
        RECT 125.245 19.390 125.455 20.090 ;
        RECT 124.375 15.815 124.585 16.105 ;
        RECT 125.440 14.770 125.650 15.470 ;
        RECT 125.245 13.090 125.455 13.790 ;
        RECT 124.375 9.515 124.585 9.805 ;
        RECT 125.440 8.470 125.650 9.170 ;
        RECT 113.440 21.105 114.140 21.315 ;
        RECT 120.485 8.470 120.695 9.170 ;
        RECT 122.705 7.210 122.915 7.910 ;
        RECT 132.745 8.890 132.955 9.590 ;
        RECT 124.450 20.475 125.150 20.685 ;
        RECT 127.575 8.890 127.785 9.590 ;
        RECT 123.255 9.515 123.465 9.805 ;
        RECT 123.255 13.090 123.465 13.790 ;
        RECT 123.735 13.090 123.945 13.790 ;
        RECT 123.735 20.435 123.945 20.725 ;
        RECT 121.815 7.210 122.025 7.910 ;
        RECT 121.815 14.770 122.025 15.470 ;
        RECT 122.775 14.770 122.985 15.470 ;
        RECT 122.775 19.390 122.985 20.090 ;
        RECT 120.855 15.815 121.065 16.105 ;
        RECT 120.855 19.385 121.065 19.675 ;
        RECT 126.615 8.890 126.825 9.590 ;
        RECT 126.615 14.770 126.825 15.470 ;
        RECT 117.975 15.815 118.185 16.105 ;
        RECT 112.450 21.105 113.150 21.315 ;
      LAYER Metal2 ;
        RECT 26.405 12.265 26.695 13.165 ;
        RECT 25.580 9.095 25.780 10.240 ;
        RECT 26.020 6.995 27.475 10.650 ;
        RECT 20.605 19.930 20.895 20.725 ;
        RECT 19.780 14.555 19.980 17.905 ;
        RECT 20.220 14.135 21.675 18.315 ;
        RECT 14.805 12.265 15.095 13.585 ;
        RECT 13.980 9.095 14.180 10.240 ;
        RECT 14.420 8.675 15.875 10.650 ;
        RECT 3.205 12.265 3.495 13.585 ;
        RECT 2.380 9.095 2.580 10.240 ;
        RECT 2.820 8.675 4.275 10.650 ;
        RECT 9.005 12.265 9.295 13.585 ;
        RECT 8.180 9.095 8.380 10.240 ;
        RECT 8.620 8.675 10.075 10.650 ;
        RECT 9.005 19.930 9.295 20.725 ;
        RECT 8.180 14.555 8.380 17.905 ;
        RECT 8.620 14.135 10.075 18.315 ;
        RECT 3.205 19.930 3.495 20.725 ;
        RECT 2.380 14.555 2.580 17.905 ;
        RECT 2.820 14.135 4.275 18.315 ;
        RECT 14.805 19.930 15.095 20.725 ;
        RECT 13.980 14.555 14.180 17.905 ;
        RECT 14.420 14.135 15.875 18.315 ;
        RECT 20.605 12.265 20.895 13.585 ;
        RECT 19.780 9.095 19.980 10.240 ;
        RECT 20.220 8.675 21.675 10.650 ;
        RECT 20.600 2.055 20.900 8.965 ;
        RECT 22.460 2.055 22.760 7.285 ;
        RECT 23.915 5.070 24.205 7.285 ;
        RECT 18.620 9.095 18.820 14.845 ;
        RECT 19.100 13.295 19.300 20.725 ;
        RECT 4.700 8.675 4.900 14.425 ;
        RECT 34.405 18.600 34.695 21.145 ;
        RECT 33.580 15.815 33.780 16.575 ;
        RECT 34.020 15.395 35.475 16.985 ;
        RECT 40.205 18.600 40.495 19.465 ;
        RECT 41.120 15.815 41.320 16.575 ;
        RECT 39.425 14.975 40.880 16.985 ;
        RECT 34.200 12.080 34.900 14.630 ;
        RECT 33.580 9.095 33.780 10.055 ;
        RECT 34.020 8.050 35.475 10.465 ;
        RECT 32.140 19.810 32.440 23.585 ;
        RECT 38.920 20.855 39.220 23.585 ;
        RECT 40.000 19.810 40.300 23.585 ;
        RECT 46.780 19.175 47.080 23.585 ;
        RECT 33.250 19.175 33.950 26.275 ;
        RECT 35.825 8.050 36.175 13.370 ;
        RECT 36.785 12.670 37.135 20.510 ;
        RECT 33.020 9.095 33.220 14.630 ;
        RECT 32.540 13.930 32.740 19.465 ;
        RECT 51.000 19.930 51.700 21.350 ;
        RECT 50.380 15.815 50.580 17.905 ;
        RECT 50.820 16.445 52.275 18.315 ;
        RECT 57.005 19.930 57.295 20.725 ;
        RECT 57.920 15.815 58.120 17.905 ;
        RECT 56.225 16.445 57.680 18.315 ;
        RECT 62.395 13.720 63.505 15.465 ;
        RECT 61.980 10.775 62.180 11.695 ;
        RECT 62.420 8.900 63.875 12.105 ;
        RECT 50.590 13.720 52.110 15.465 ;
        RECT 50.380 10.775 50.580 11.695 ;
        RECT 50.820 8.475 52.275 12.105 ;
        RECT 68.605 19.930 68.895 21.145 ;
        RECT 67.780 17.075 67.980 17.905 ;
        RECT 68.220 17.075 69.675 18.315 ;
        RECT 68.605 13.720 68.895 16.105 ;
        RECT 67.780 10.775 67.980 11.695 ;
        RECT 68.220 10.775 69.675 12.105 ;
        RECT 62.805 19.930 63.095 21.145 ;
        RECT 61.980 17.075 62.180 17.905 ;
        RECT 62.420 17.075 63.875 18.315 ;
        RECT 57.005 13.720 57.295 16.105 ;
        RECT 56.180 10.775 56.380 11.695 ;
        RECT 56.620 10.775 58.075 12.105 ;
        RECT 58.090 1.725 58.790 10.435 ;
        RECT 61.480 20.435 61.780 23.585 ;
        RECT 59.255 3.790 59.785 9.585 ;
        RECT 62.215 3.790 62.745 8.325 ;
        RECT 69.730 1.940 70.510 10.420 ;
        RECT 54.440 20.435 55.960 26.275 ;
        RECT 65.180 10.775 65.380 17.365 ;
        RECT 60.860 17.075 61.060 20.725 ;
        RECT 59.170 10.145 59.870 16.735 ;
        RECT 65.660 15.815 65.860 21.145 ;
        RECT 61.175 7.215 61.705 15.465 ;
        RECT 52.700 10.775 52.900 15.465 ;
        RECT 53.180 14.355 53.380 20.725 ;
        RECT 82.035 12.275 83.145 13.790 ;
        RECT 81.620 7.835 81.820 10.250 ;
        RECT 82.060 8.465 83.515 10.660 ;
        RECT 99.640 18.720 100.340 19.675 ;
        RECT 99.020 14.345 99.220 16.695 ;
        RECT 99.460 15.185 100.915 17.105 ;
        RECT 105.440 12.275 106.140 14.635 ;
        RECT 104.820 8.465 105.020 10.250 ;
        RECT 105.260 9.305 106.715 10.660 ;
        RECT 93.840 12.275 94.540 14.635 ;
        RECT 93.220 8.465 93.420 10.250 ;
        RECT 93.660 9.305 95.115 10.660 ;
        RECT 99.640 12.275 100.340 14.635 ;
        RECT 99.020 8.465 99.220 10.250 ;
        RECT 99.460 9.305 100.915 10.660 ;
        RECT 88.040 12.275 88.740 14.635 ;
        RECT 87.420 8.465 87.620 10.250 ;
        RECT 87.860 9.305 89.315 10.660 ;
        RECT 105.440 18.720 106.140 19.675 ;
        RECT 104.820 14.345 105.020 16.695 ;
        RECT 105.260 15.185 106.715 17.105 ;
        RECT 88.040 18.720 88.740 19.675 ;
        RECT 87.420 14.345 87.620 16.695 ;
        RECT 87.860 15.185 89.315 17.105 ;
        RECT 94.045 18.720 94.335 20.305 ;
        RECT 93.220 14.345 93.420 16.695 ;
        RECT 93.660 15.185 95.115 17.105 ;
        RECT 82.720 20.230 83.020 24.040 ;
        RECT 92.160 20.230 92.460 24.040 ;
        RECT 96.130 9.305 96.830 15.475 ;
        RECT 90.850 8.465 91.550 14.635 ;
        RECT 101.410 14.345 102.110 19.675 ;
        RECT 81.020 7.835 81.220 13.790 ;
        RECT 83.695 13.090 84.305 20.930 ;
        RECT 119.200 18.720 119.900 19.675 ;
        RECT 118.580 15.815 118.780 16.695 ;
        RECT 119.020 14.135 120.475 17.105 ;
        RECT 119.405 12.300 119.695 14.425 ;
        RECT 118.580 5.735 118.780 10.275 ;
        RECT 119.020 9.515 120.475 10.685 ;
        RECT 125.000 18.720 125.700 20.090 ;
        RECT 124.380 15.815 124.580 16.695 ;
        RECT 124.820 14.770 126.275 17.105 ;
        RECT 125.000 12.300 125.700 13.790 ;
        RECT 124.380 9.515 124.580 10.275 ;
        RECT 124.820 8.470 126.275 10.685 ;
        RECT 113.440 21.065 114.140 24.040 ;
        RECT 119.200 19.385 119.900 24.040 ;
        RECT 119.120 4.700 119.420 9.805 ;
        RECT 120.390 3.995 120.790 9.170 ;
        RECT 122.610 3.995 123.010 7.910 ;
        RECT 132.660 4.495 133.040 9.590 ;
        RECT 124.450 20.435 125.150 26.275 ;
        RECT 127.580 5.735 127.780 9.590 ;
        RECT 123.260 9.515 123.460 13.790 ;
        RECT 123.740 13.090 123.940 20.725 ;
        RECT 121.720 7.210 122.120 15.470 ;
        RECT 122.680 14.770 123.080 20.090 ;
        RECT 120.860 15.815 121.060 19.675 ;
        RECT 126.530 8.890 126.910 15.470 ;
        RECT 23.420 9.095 23.620 9.820 ;
        RECT 64.660 8.945 64.940 10.375 ;
        RECT 89.890 9.100 90.590 15.430 ;
        RECT 24.860 12.875 25.060 15.685 ;
        RECT 37.820 15.395 38.020 16.115 ;
        RECT 13.340 13.295 13.540 14.015 ;
        RECT 42.620 13.295 42.820 15.265 ;
        RECT 43.100 13.715 43.300 16.105 ;
        RECT 86.780 8.465 86.980 14.005 ;
        RECT 38.300 15.815 38.500 21.145 ;
        RECT 53.660 15.815 53.860 16.535 ;
        RECT 43.580 16.235 43.780 19.465 ;
        RECT 64.220 15.815 64.420 16.535 ;
        RECT 41.585 19.855 41.935 20.720 ;
        RECT 49.745 20.020 50.095 21.305 ;
        RECT 95.420 19.595 95.620 20.315 ;
        RECT 117.980 15.815 118.180 19.885 ;
        RECT 84.610 20.230 85.310 21.140 ;
        RECT 112.450 20.440 113.150 21.310 ;
        RECT 25.625 10.450 27.475 12.005 ;
        RECT 26.405 12.265 26.695 12.465 ;
        RECT 25.580 9.950 25.780 10.240 ;
        RECT 19.825 18.115 21.675 19.670 ;
        RECT 20.605 19.930 20.895 20.130 ;
        RECT 19.780 17.615 19.980 17.905 ;
        RECT 14.025 10.450 15.875 12.005 ;
        RECT 14.805 12.265 15.095 12.465 ;
        RECT 13.980 9.950 14.180 10.240 ;
        RECT 2.425 10.450 4.275 12.005 ;
        RECT 3.205 12.265 3.495 12.465 ;
        RECT 2.380 9.950 2.580 10.240 ;
        RECT 8.225 10.450 10.075 12.005 ;
        RECT 9.005 12.265 9.295 12.465 ;
        RECT 8.180 9.950 8.380 10.240 ;
        RECT 8.225 18.115 10.075 19.670 ;
        RECT 9.005 19.930 9.295 20.130 ;
        RECT 8.180 17.615 8.380 17.905 ;
        RECT 2.425 18.115 4.275 19.670 ;
        RECT 3.205 19.930 3.495 20.130 ;
        RECT 2.380 17.615 2.580 17.905 ;
        RECT 14.025 18.115 15.875 19.670 ;
        RECT 14.805 19.930 15.095 20.130 ;
        RECT 13.980 17.615 14.180 17.905 ;
        RECT 19.825 10.450 21.675 12.005 ;
        RECT 20.605 12.265 20.895 12.465 ;
        RECT 19.780 9.950 19.980 10.240 ;
        RECT 20.605 2.100 20.895 2.300 ;
        RECT 22.465 2.100 22.755 2.300 ;
        RECT 23.915 5.070 24.205 5.270 ;
        RECT 26.450 12.875 26.650 13.165 ;
        RECT 25.580 9.095 25.780 9.385 ;
        RECT 26.645 6.995 26.845 7.285 ;
        RECT 20.650 20.435 20.850 20.725 ;
        RECT 19.780 14.555 19.980 14.845 ;
        RECT 20.845 14.135 21.045 14.425 ;
        RECT 14.850 13.295 15.050 13.585 ;
        RECT 13.980 9.095 14.180 9.385 ;
        RECT 15.045 8.675 15.245 8.965 ;
        RECT 3.250 13.295 3.450 13.585 ;
        RECT 2.380 9.095 2.580 9.385 ;
        RECT 3.445 8.675 3.645 8.965 ;
        RECT 9.050 13.295 9.250 13.585 ;
        RECT 8.180 9.095 8.380 9.385 ;
        RECT 9.245 8.675 9.445 8.965 ;
        RECT 9.050 20.435 9.250 20.725 ;
        RECT 8.180 14.555 8.380 14.845 ;
        RECT 9.245 14.135 9.445 14.425 ;
        RECT 3.250 20.435 3.450 20.725 ;
        RECT 2.380 14.555 2.580 14.845 ;
        RECT 3.445 14.135 3.645 14.425 ;
        RECT 14.850 20.435 15.050 20.725 ;
        RECT 13.980 14.555 14.180 14.845 ;
        RECT 15.045 14.135 15.245 14.425 ;
        RECT 20.650 13.295 20.850 13.585 ;
        RECT 19.780 9.095 19.980 9.385 ;
        RECT 20.650 8.675 20.850 8.965 ;
        RECT 22.510 6.995 22.710 7.285 ;
        RECT 23.960 6.995 24.160 7.285 ;
        RECT 18.620 9.095 18.820 9.385 ;
        RECT 18.620 14.555 18.820 14.845 ;
        RECT 19.100 13.295 19.300 13.585 ;
        RECT 19.100 20.435 19.300 20.725 ;
        RECT 4.700 8.675 4.900 8.965 ;
        RECT 4.700 14.135 4.900 14.425 ;
        RECT 23.420 9.095 23.620 9.385 ;
        RECT 24.860 12.875 25.060 13.165 ;
        RECT 13.340 13.295 13.540 13.585 ;
        RECT 33.625 16.785 35.475 18.340 ;
        RECT 34.405 18.600 34.695 18.800 ;
        RECT 33.580 16.285 33.780 16.575 ;
        RECT 39.425 16.785 41.275 18.340 ;
        RECT 40.205 18.600 40.495 18.800 ;
        RECT 41.120 16.285 41.320 16.575 ;
        RECT 33.625 10.265 35.475 11.820 ;
        RECT 34.200 12.080 34.900 12.280 ;
        RECT 33.580 9.765 33.780 10.055 ;
        RECT 32.145 23.340 32.435 23.540 ;
        RECT 38.925 23.340 39.215 23.540 ;
        RECT 40.005 23.340 40.295 23.540 ;
        RECT 46.785 23.340 47.075 23.540 ;
        RECT 34.450 20.855 34.650 21.145 ;
        RECT 33.580 15.815 33.780 16.105 ;
        RECT 34.645 15.395 34.845 15.685 ;
        RECT 40.250 19.175 40.450 19.465 ;
        RECT 41.120 15.815 41.320 16.105 ;
        RECT 40.050 14.975 40.250 15.265 ;
        RECT 34.450 13.930 34.650 14.630 ;
        RECT 33.580 9.095 33.780 9.385 ;
        RECT 34.645 8.050 34.845 8.750 ;
        RECT 32.190 19.810 32.390 20.510 ;
        RECT 38.970 20.855 39.170 21.145 ;
        RECT 40.050 19.810 40.250 20.510 ;
        RECT 46.830 19.175 47.030 19.465 ;
        RECT 33.250 19.220 33.950 19.420 ;
        RECT 35.900 8.050 36.100 8.750 ;
        RECT 35.900 12.670 36.100 13.370 ;
        RECT 36.860 12.670 37.060 13.370 ;
        RECT 36.860 19.810 37.060 20.510 ;
        RECT 33.020 9.095 33.220 9.385 ;
        RECT 33.020 13.930 33.220 14.630 ;
        RECT 32.540 13.930 32.740 14.630 ;
        RECT 32.540 19.175 32.740 19.465 ;
        RECT 33.250 26.030 33.950 26.230 ;
        RECT 43.100 15.815 43.300 16.105 ;
        RECT 38.300 20.855 38.500 21.145 ;
        RECT 37.820 15.395 38.020 15.685 ;
        RECT 43.580 19.175 43.780 19.465 ;
        RECT 42.620 14.975 42.820 15.265 ;
        RECT 41.660 19.810 41.860 20.510 ;
        RECT 50.425 18.115 52.275 19.670 ;
        RECT 51.000 19.930 51.700 20.130 ;
        RECT 50.380 17.615 50.580 17.905 ;
        RECT 56.225 18.115 58.075 19.670 ;
        RECT 57.005 19.930 57.295 20.130 ;
        RECT 57.920 17.615 58.120 17.905 ;
        RECT 62.025 11.905 63.875 13.460 ;
        RECT 62.395 13.720 63.505 13.920 ;
        RECT 61.980 11.405 62.180 11.695 ;
        RECT 50.425 11.905 52.275 13.460 ;
        RECT 50.590 13.720 52.110 13.920 ;
        RECT 50.380 11.405 50.580 11.695 ;
        RECT 67.825 18.115 69.675 19.670 ;
        RECT 68.605 19.930 68.895 20.130 ;
        RECT 67.780 17.615 67.980 17.905 ;
        RECT 67.825 11.905 69.675 13.460 ;
        RECT 68.605 13.720 68.895 13.920 ;
        RECT 67.780 11.405 67.980 11.695 ;
        RECT 62.025 18.115 63.875 19.670 ;
        RECT 62.805 19.930 63.095 20.130 ;
        RECT 61.980 17.615 62.180 17.905 ;
        RECT 56.225 11.905 58.075 13.460 ;
        RECT 57.005 13.720 57.295 13.920 ;
        RECT 56.180 11.405 56.380 11.695 ;
        RECT 58.340 1.725 58.540 2.425 ;
        RECT 61.485 23.340 61.775 23.540 ;
        RECT 59.420 3.790 59.620 4.900 ;
        RECT 62.380 3.790 62.580 4.900 ;
        RECT 70.020 1.940 70.220 3.460 ;
        RECT 51.250 20.650 51.450 21.350 ;
        RECT 50.380 15.815 50.580 16.105 ;
        RECT 51.195 16.490 51.895 16.690 ;
        RECT 57.050 20.435 57.250 20.725 ;
        RECT 57.920 15.815 58.120 16.105 ;
        RECT 56.600 16.490 57.300 16.690 ;
        RECT 62.850 14.355 63.050 15.465 ;
        RECT 61.980 10.775 62.180 11.065 ;
        RECT 63.045 8.900 63.245 10.420 ;
        RECT 51.045 14.355 51.655 15.465 ;
        RECT 50.380 10.775 50.580 11.065 ;
        RECT 51.445 8.475 51.645 9.585 ;
        RECT 68.650 20.855 68.850 21.145 ;
        RECT 67.780 17.075 67.980 17.365 ;
        RECT 68.845 17.075 69.045 17.365 ;
        RECT 68.650 15.815 68.850 16.105 ;
        RECT 67.780 10.775 67.980 11.065 ;
        RECT 68.845 10.775 69.045 11.065 ;
        RECT 62.850 20.855 63.050 21.145 ;
        RECT 61.980 17.075 62.180 17.365 ;
        RECT 63.045 17.075 63.245 17.365 ;
        RECT 57.050 15.815 57.250 16.105 ;
        RECT 56.180 10.775 56.380 11.065 ;
        RECT 57.245 10.775 57.445 11.065 ;
        RECT 58.090 10.190 58.790 10.390 ;
        RECT 61.530 20.435 61.730 20.725 ;
        RECT 59.420 8.475 59.620 9.585 ;
        RECT 62.380 7.215 62.580 8.325 ;
        RECT 70.020 8.900 70.220 10.420 ;
        RECT 54.440 20.480 55.960 20.680 ;
        RECT 65.180 10.775 65.380 11.065 ;
        RECT 65.180 17.075 65.380 17.365 ;
        RECT 60.860 17.075 61.060 17.365 ;
        RECT 60.860 20.435 61.060 20.725 ;
        RECT 59.170 10.190 59.870 10.390 ;
        RECT 59.170 16.490 59.870 16.690 ;
        RECT 65.660 15.815 65.860 16.105 ;
        RECT 65.660 20.855 65.860 21.145 ;
        RECT 61.340 7.215 61.540 8.325 ;
        RECT 61.340 14.355 61.540 15.465 ;
        RECT 52.700 10.775 52.900 11.065 ;
        RECT 52.700 14.355 52.900 15.465 ;
        RECT 53.180 14.355 53.380 15.465 ;
        RECT 53.180 20.435 53.380 20.725 ;
        RECT 54.440 26.030 55.960 26.230 ;
        RECT 64.700 8.900 64.900 10.420 ;
        RECT 53.660 15.815 53.860 16.105 ;
        RECT 64.220 15.815 64.420 16.105 ;
        RECT 49.820 20.650 50.020 21.350 ;
        RECT 81.665 10.460 83.515 12.015 ;
        RECT 82.035 12.275 83.145 12.475 ;
        RECT 81.620 9.960 81.820 10.250 ;
        RECT 99.065 16.905 100.915 18.460 ;
        RECT 99.640 18.720 100.340 18.920 ;
        RECT 99.020 16.405 99.220 16.695 ;
        RECT 104.865 10.460 106.715 12.015 ;
        RECT 105.440 12.275 106.140 12.475 ;
        RECT 104.820 9.960 105.020 10.250 ;
        RECT 93.265 10.460 95.115 12.015 ;
        RECT 93.840 12.275 94.540 12.475 ;
        RECT 93.220 9.960 93.420 10.250 ;
        RECT 99.065 10.460 100.915 12.015 ;
        RECT 99.640 12.275 100.340 12.475 ;
        RECT 99.020 9.960 99.220 10.250 ;
        RECT 87.465 10.460 89.315 12.015 ;
        RECT 88.040 12.275 88.740 12.475 ;
        RECT 87.420 9.960 87.620 10.250 ;
        RECT 104.865 16.905 106.715 18.460 ;
        RECT 105.440 18.720 106.140 18.920 ;
        RECT 104.820 16.405 105.020 16.695 ;
        RECT 87.465 16.905 89.315 18.460 ;
        RECT 88.040 18.720 88.740 18.920 ;
        RECT 87.420 16.405 87.620 16.695 ;
        RECT 93.265 16.905 95.115 18.460 ;
        RECT 94.045 18.720 94.335 18.920 ;
        RECT 93.220 16.405 93.420 16.695 ;
        RECT 82.770 23.340 82.970 24.040 ;
        RECT 92.210 23.340 92.410 24.040 ;
        RECT 82.285 13.090 82.895 13.790 ;
        RECT 81.620 7.835 81.820 8.125 ;
        RECT 82.435 8.510 83.135 8.710 ;
        RECT 99.640 19.430 100.340 19.630 ;
        RECT 99.020 14.345 99.220 14.635 ;
        RECT 99.835 15.230 100.535 15.430 ;
        RECT 105.440 14.390 106.140 14.590 ;
        RECT 104.820 8.465 105.020 8.755 ;
        RECT 105.635 9.350 106.335 9.550 ;
        RECT 93.840 14.390 94.540 14.590 ;
        RECT 93.220 8.465 93.420 8.755 ;
        RECT 94.035 9.350 94.735 9.550 ;
        RECT 99.640 14.390 100.340 14.590 ;
        RECT 99.020 8.465 99.220 8.755 ;
        RECT 99.835 9.350 100.535 9.550 ;
        RECT 88.040 14.390 88.740 14.590 ;
        RECT 87.420 8.465 87.620 8.755 ;
        RECT 88.235 9.350 88.935 9.550 ;
        RECT 105.440 19.430 106.140 19.630 ;
        RECT 104.820 14.345 105.020 14.635 ;
        RECT 105.635 15.230 106.335 15.430 ;
        RECT 88.040 19.430 88.740 19.630 ;
        RECT 87.420 14.345 87.620 14.635 ;
        RECT 88.235 15.230 88.935 15.430 ;
        RECT 94.090 20.015 94.290 20.305 ;
        RECT 93.220 14.345 93.420 14.635 ;
        RECT 94.035 15.230 94.735 15.430 ;
        RECT 82.770 20.230 82.970 20.930 ;
        RECT 92.210 20.230 92.410 20.930 ;
        RECT 96.130 9.350 96.830 9.550 ;
        RECT 96.130 15.230 96.830 15.430 ;
        RECT 90.850 8.510 91.550 8.710 ;
        RECT 90.850 14.390 91.550 14.590 ;
        RECT 101.410 14.390 102.110 14.590 ;
        RECT 101.410 19.430 102.110 19.630 ;
        RECT 81.020 7.835 81.220 8.125 ;
        RECT 81.020 13.090 81.220 13.790 ;
        RECT 83.695 13.090 84.305 13.790 ;
        RECT 83.695 20.230 84.305 20.930 ;
        RECT 89.890 15.230 90.590 15.430 ;
        RECT 86.780 8.465 86.980 8.755 ;
        RECT 95.420 20.015 95.620 20.305 ;
        RECT 84.655 20.230 85.265 20.930 ;
        RECT 118.625 16.905 120.475 18.460 ;
        RECT 119.200 18.720 119.900 18.920 ;
        RECT 118.580 16.405 118.780 16.695 ;
        RECT 118.625 10.485 120.475 12.040 ;
        RECT 119.405 12.300 119.695 12.500 ;
        RECT 118.580 9.985 118.780 10.275 ;
        RECT 118.580 5.735 118.780 6.025 ;
        RECT 124.425 16.905 126.275 18.460 ;
        RECT 125.000 18.720 125.700 18.920 ;
        RECT 124.380 16.405 124.580 16.695 ;
        RECT 124.425 10.485 126.275 12.040 ;
        RECT 125.000 12.300 125.700 12.500 ;
        RECT 124.380 9.985 124.580 10.275 ;
        RECT 113.690 23.340 113.890 24.040 ;
        RECT 119.450 23.340 119.650 24.040 ;
        RECT 119.125 4.745 119.415 4.945 ;
        RECT 120.490 3.995 120.690 4.695 ;
        RECT 122.710 3.995 122.910 4.695 ;
        RECT 132.750 4.495 132.950 5.195 ;
        RECT 119.200 19.430 119.900 19.630 ;
        RECT 118.580 15.815 118.780 16.105 ;
        RECT 119.450 14.135 119.650 14.425 ;
        RECT 119.170 9.515 119.370 9.805 ;
        RECT 125.250 19.390 125.450 20.090 ;
        RECT 124.380 15.815 124.580 16.105 ;
        RECT 125.445 14.770 125.645 15.470 ;
        RECT 125.250 13.090 125.450 13.790 ;
        RECT 124.380 9.515 124.580 9.805 ;
        RECT 125.445 8.470 125.645 9.170 ;
        RECT 113.440 21.110 114.140 21.310 ;
        RECT 120.490 8.470 120.690 9.170 ;
        RECT 122.710 7.210 122.910 7.910 ;
        RECT 132.750 8.890 132.950 9.590 ;
        RECT 124.450 20.480 125.150 20.680 ;
        RECT 127.580 8.890 127.780 9.590 ;
        RECT 123.260 9.515 123.460 9.805 ;
        RECT 123.260 13.090 123.460 13.790 ;
        RECT 123.740 13.090 123.940 13.790 ;
        RECT 123.740 20.435 123.940 20.725 ;
        RECT 121.820 7.210 122.020 7.910 ;
        RECT 121.820 14.770 122.020 15.470 ;
        RECT 122.780 14.770 122.980 15.470 ;
        RECT 122.780 19.390 122.980 20.090 ;
        RECT 120.860 15.815 121.060 16.105 ;
        RECT 120.860 19.385 121.060 19.675 ;
        RECT 126.620 8.890 126.820 9.590 ;
        RECT 126.620 14.770 126.820 15.470 ;
        RECT 124.450 26.030 125.150 26.230 ;
        RECT 127.580 5.735 127.780 6.025 ;
        RECT 117.980 15.815 118.180 16.105 ;
        RECT 112.450 21.110 113.150 21.310 ;
      LAYER Metal3 ;
        RECT 23.375 9.140 90.385 9.760 ;
        RECT 24.815 15.440 38.065 15.640 ;
        RECT 13.295 13.340 42.865 13.540 ;
        RECT 43.055 13.760 87.025 13.960 ;
        RECT 38.255 15.860 53.905 16.060 ;
        RECT 43.535 16.280 64.465 16.480 ;
        RECT 41.615 20.060 50.065 20.680 ;
        RECT 95.375 19.640 118.225 19.840 ;
        RECT 84.815 20.480 112.945 21.100 ;
        RECT 118.580 5.735 118.780 6.025 ;
        RECT 127.580 5.735 127.780 6.025 ;
  END
END cml_bias_nx1_i0p5

END LIBRARY
