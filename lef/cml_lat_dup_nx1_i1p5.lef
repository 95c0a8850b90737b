# written by gleam-gen from the plan of cml_lat_dup_nx1_i1p5
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_lat_dup_nx1_i1p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_lat_dup_nx1_i1p5 0 0 ;
  SIZE 50.880 BY 26.880 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.860 10.800 13.060 15.265 ;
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
        RECT 21.980 14.545 22.180 15.265 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.940 12.875 23.140 15.265 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.660 20.660 17.860 22.405 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.140 11.000 6.340 12.860 ;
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
        RECT 0.200 4.340 25.240 4.840 ;
        RECT 0.200 22.755 25.240 23.255 ;
        RECT 0.200 0.000 0.700 23.255 ;
        RECT 24.740 0.000 25.240 23.255 ;
        RECT 13.935 15.040 22.185 15.200 ;
        RECT 21.475 12.940 24.560 13.100 ;
        RECT 0.880 15.040 13.065 15.200 ;
        RECT 9.315 12.940 13.755 13.100 ;
        RECT 15.000 5.380 15.290 7.220 ;
        RECT 3.400 12.940 9.095 14.780 ;
        RECT 5.615 18.400 15.095 20.240 ;
        RECT 3.400 5.380 9.095 7.220 ;
        RECT 18.085 20.500 24.560 22.340 ;
        RECT 14.920 12.940 20.695 14.780 ;
        RECT 9.005 10.840 16.945 12.680 ;
        RECT 9.005 20.500 17.865 22.340 ;
        RECT 0.880 10.840 8.785 12.680 ;
        RECT 1.295 18.400 5.395 20.240 ;
        RECT 0.880 7.480 12.145 7.640 ;
        RECT 9.875 7.060 12.625 7.220 ;
        RECT 25.640 4.340 50.680 4.840 ;
        RECT 25.640 22.755 50.680 23.255 ;
        RECT 25.640 0.000 26.140 23.255 ;
        RECT 50.180 0.000 50.680 23.255 ;
        RECT 39.375 13.360 43.825 13.520 ;
        RECT 46.915 12.940 48.145 13.100 ;
        RECT 27.775 13.780 31.345 13.940 ;
        RECT 31.535 13.360 35.605 13.520 ;
        RECT 40.440 5.380 40.730 7.220 ;
        RECT 28.840 14.200 38.545 16.040 ;
        RECT 38.255 19.240 40.535 21.080 ;
        RECT 26.735 5.800 34.535 7.640 ;
        RECT 44.495 19.240 46.335 21.080 ;
        RECT 40.360 11.260 46.135 13.100 ;
        RECT 34.445 11.260 36.625 13.100 ;
        RECT 34.445 20.500 37.585 22.340 ;
        RECT 28.645 11.260 32.785 13.100 ;
        RECT 28.645 19.660 32.785 21.500 ;
        RECT 27.775 7.900 30.385 8.060 ;
        RECT 35.315 7.480 41.905 7.640 ;
        RECT 2.425 17.940 4.275 18.180 ;
        RECT 2.375 15.670 4.325 15.910 ;
        RECT 3.000 16.145 3.700 17.700 ;
        RECT 2.590 17.955 4.110 18.165 ;
        RECT 2.375 15.645 2.585 15.935 ;
        RECT 8.225 17.940 10.075 18.180 ;
        RECT 8.175 15.670 10.125 15.910 ;
        RECT 8.800 16.145 9.500 17.700 ;
        RECT 8.390 17.955 9.910 18.165 ;
        RECT 9.915 15.645 10.125 15.935 ;
        RECT 2.425 10.380 4.275 10.620 ;
        RECT 2.375 8.110 4.325 8.350 ;
        RECT 3.000 8.585 3.700 10.140 ;
        RECT 2.590 10.395 4.110 10.605 ;
        RECT 2.375 8.085 2.585 8.375 ;
        RECT 8.225 10.380 10.075 10.620 ;
        RECT 8.175 8.110 10.125 8.350 ;
        RECT 8.800 8.585 9.500 10.140 ;
        RECT 8.390 10.395 9.910 10.605 ;
        RECT 9.915 8.085 10.125 8.375 ;
        RECT 14.025 17.940 15.875 18.180 ;
        RECT 13.975 15.670 15.925 15.910 ;
        RECT 14.600 16.145 15.300 17.700 ;
        RECT 14.190 17.955 15.710 18.165 ;
        RECT 13.975 15.645 14.185 15.935 ;
        RECT 19.825 17.940 21.675 18.180 ;
        RECT 19.775 15.670 21.725 15.910 ;
        RECT 20.400 16.145 21.100 17.700 ;
        RECT 19.990 17.955 21.510 18.165 ;
        RECT 21.515 15.645 21.725 15.935 ;
        RECT 14.025 10.380 15.875 10.620 ;
        RECT 13.975 8.110 15.925 8.350 ;
        RECT 14.600 8.585 15.300 10.140 ;
        RECT 14.190 10.395 15.710 10.605 ;
        RECT 13.975 8.085 14.185 8.375 ;
        RECT 8.170 23.945 10.130 24.245 ;
        RECT 8.390 23.990 9.910 24.200 ;
        RECT 2.370 23.945 4.330 24.245 ;
        RECT 2.590 23.990 4.110 24.200 ;
        RECT 14.200 3.350 16.160 3.650 ;
        RECT 14.420 3.395 15.940 3.605 ;
        RECT 3.245 18.560 3.455 20.080 ;
        RECT 2.375 14.975 2.585 15.265 ;
        RECT 3.440 13.100 3.650 14.620 ;
        RECT 9.045 20.660 9.255 22.180 ;
        RECT 9.915 12.875 10.125 13.165 ;
        RECT 8.845 13.100 9.055 14.620 ;
        RECT 3.245 11.000 3.455 12.520 ;
        RECT 2.375 7.415 2.585 7.705 ;
        RECT 3.440 5.540 3.650 7.060 ;
        RECT 9.045 11.000 9.255 12.520 ;
        RECT 9.915 6.995 10.125 7.285 ;
        RECT 8.845 5.540 9.055 7.060 ;
        RECT 14.845 18.560 15.055 20.080 ;
        RECT 13.975 14.975 14.185 15.265 ;
        RECT 14.960 13.100 15.170 14.620 ;
        RECT 20.645 20.660 20.855 22.180 ;
        RECT 21.515 12.875 21.725 13.165 ;
        RECT 20.445 13.100 20.655 14.620 ;
        RECT 15.040 5.540 15.250 7.060 ;
        RECT 5.655 13.100 5.865 14.620 ;
        RECT 5.655 18.560 5.865 20.080 ;
        RECT 16.695 11.000 16.905 12.520 ;
        RECT 16.695 20.660 16.905 22.180 ;
        RECT 1.335 11.000 1.545 12.520 ;
        RECT 1.335 18.560 1.545 20.080 ;
        RECT 21.975 14.975 22.185 15.265 ;
        RECT 22.935 12.875 23.145 13.165 ;
        RECT 12.855 14.975 13.065 15.265 ;
        RECT 10.455 12.875 10.665 13.165 ;
        RECT 17.655 20.660 17.865 22.180 ;
        RECT 6.135 11.000 6.345 12.520 ;
        RECT 18.135 14.975 18.345 15.265 ;
        RECT 22.455 12.875 22.665 13.165 ;
        RECT 11.415 14.975 11.625 15.265 ;
        RECT 10.935 12.875 11.145 13.165 ;
        RECT 7.095 5.540 7.305 7.060 ;
        RECT 19.095 20.660 19.305 22.180 ;
        RECT 13.335 20.660 13.545 22.180 ;
        RECT 4.695 11.000 4.905 12.520 ;
        RECT 11.895 7.415 12.105 7.705 ;
        RECT 12.375 6.995 12.585 7.285 ;
        RECT 27.865 18.780 29.715 19.020 ;
        RECT 27.815 16.510 29.765 16.750 ;
        RECT 28.440 16.985 29.140 18.540 ;
        RECT 28.030 18.795 29.550 19.005 ;
        RECT 27.815 16.485 28.025 16.775 ;
        RECT 33.665 18.780 35.515 19.020 ;
        RECT 33.615 16.510 35.565 16.750 ;
        RECT 34.240 16.985 34.940 18.540 ;
        RECT 33.830 18.795 35.350 19.005 ;
        RECT 35.355 16.485 35.565 16.775 ;
        RECT 27.865 10.800 29.715 11.040 ;
        RECT 27.815 8.530 29.765 8.770 ;
        RECT 28.440 9.005 29.140 10.560 ;
        RECT 28.030 10.815 29.550 11.025 ;
        RECT 27.815 8.505 28.025 8.795 ;
        RECT 33.665 10.800 35.515 11.040 ;
        RECT 33.615 8.530 35.565 8.770 ;
        RECT 34.240 9.005 34.940 10.560 ;
        RECT 33.830 10.815 35.350 11.025 ;
        RECT 35.355 8.505 35.565 8.795 ;
        RECT 39.465 18.780 41.315 19.020 ;
        RECT 39.415 16.510 41.365 16.750 ;
        RECT 40.040 16.985 40.740 18.540 ;
        RECT 39.630 18.795 41.150 19.005 ;
        RECT 39.415 16.485 39.625 16.775 ;
        RECT 45.265 18.780 47.115 19.020 ;
        RECT 45.215 16.510 47.165 16.750 ;
        RECT 45.840 16.985 46.540 18.540 ;
        RECT 45.430 18.795 46.950 19.005 ;
        RECT 46.955 16.485 47.165 16.775 ;
        RECT 39.465 10.800 41.315 11.040 ;
        RECT 39.415 8.530 41.365 8.770 ;
        RECT 40.040 9.005 40.740 10.560 ;
        RECT 39.630 10.815 41.150 11.025 ;
        RECT 39.415 8.505 39.625 8.795 ;
        RECT 33.610 23.945 35.570 24.245 ;
        RECT 33.830 23.990 35.350 24.200 ;
        RECT 27.810 23.945 29.770 24.245 ;
        RECT 28.030 23.990 29.550 24.200 ;
        RECT 39.640 3.350 41.600 3.650 ;
        RECT 39.860 3.395 41.380 3.605 ;
        RECT 28.685 19.820 28.895 21.340 ;
        RECT 27.815 13.715 28.025 14.005 ;
        RECT 28.880 14.360 29.090 15.880 ;
        RECT 34.485 20.660 34.695 22.180 ;
        RECT 35.355 13.295 35.565 13.585 ;
        RECT 34.285 14.360 34.495 15.880 ;
        RECT 28.685 11.420 28.895 12.940 ;
        RECT 27.815 7.835 28.025 8.125 ;
        RECT 28.880 5.960 29.090 7.480 ;
        RECT 34.485 11.420 34.695 12.940 ;
        RECT 35.355 7.415 35.565 7.705 ;
        RECT 34.285 5.960 34.495 7.480 ;
        RECT 40.285 19.400 40.495 20.920 ;
        RECT 39.415 13.295 39.625 13.585 ;
        RECT 40.400 11.420 40.610 12.940 ;
        RECT 46.085 19.400 46.295 20.920 ;
        RECT 46.955 12.875 47.165 13.165 ;
        RECT 45.885 11.420 46.095 12.940 ;
        RECT 40.480 5.540 40.690 7.060 ;
        RECT 38.295 14.360 38.505 15.880 ;
        RECT 38.295 19.400 38.505 20.920 ;
        RECT 36.375 11.420 36.585 12.940 ;
        RECT 36.375 20.660 36.585 22.180 ;
        RECT 32.535 11.420 32.745 12.940 ;
        RECT 32.535 19.820 32.745 21.340 ;
        RECT 43.575 13.295 43.785 13.585 ;
        RECT 47.895 12.875 48.105 13.165 ;
        RECT 31.095 13.715 31.305 14.005 ;
        RECT 31.575 13.295 31.785 13.585 ;
        RECT 26.775 5.960 26.985 7.480 ;
        RECT 44.535 19.400 44.745 20.920 ;
        RECT 37.335 20.660 37.545 22.180 ;
        RECT 30.615 11.420 30.825 12.940 ;
        RECT 30.135 7.835 30.345 8.125 ;
        RECT 41.655 7.415 41.865 7.705 ;
      LAYER Metal2 ;
        RECT 2.590 17.960 4.110 20.080 ;
        RECT 2.380 14.975 2.580 15.935 ;
        RECT 2.820 13.100 4.275 16.345 ;
        RECT 8.390 17.960 9.910 22.180 ;
        RECT 9.920 12.875 10.120 15.935 ;
        RECT 8.225 13.100 9.680 16.345 ;
        RECT 2.590 10.400 4.110 12.520 ;
        RECT 2.380 7.415 2.580 8.375 ;
        RECT 2.820 5.540 4.275 8.785 ;
        RECT 8.390 10.400 9.910 12.520 ;
        RECT 9.920 6.995 10.120 8.375 ;
        RECT 8.225 5.540 9.680 8.785 ;
        RECT 14.190 17.960 15.710 20.080 ;
        RECT 13.980 14.975 14.180 15.935 ;
        RECT 14.420 13.100 15.875 16.345 ;
        RECT 19.990 17.960 21.510 22.180 ;
        RECT 21.520 12.875 21.720 15.935 ;
        RECT 19.825 13.100 21.280 16.345 ;
        RECT 14.190 10.400 15.710 14.620 ;
        RECT 13.980 5.735 14.180 8.375 ;
        RECT 14.420 5.540 15.875 8.785 ;
        RECT 8.390 20.660 9.910 24.195 ;
        RECT 2.590 18.560 4.110 24.195 ;
        RECT 14.420 3.400 15.940 7.060 ;
        RECT 5.385 13.100 6.135 20.080 ;
        RECT 16.425 11.000 17.175 22.180 ;
        RECT 1.065 11.000 1.815 20.080 ;
        RECT 28.030 18.800 29.550 21.340 ;
        RECT 27.820 13.715 28.020 16.775 ;
        RECT 28.260 14.360 29.715 17.185 ;
        RECT 33.830 18.800 35.350 22.180 ;
        RECT 35.360 13.295 35.560 16.775 ;
        RECT 33.665 14.360 35.120 17.185 ;
        RECT 28.030 10.820 29.550 12.940 ;
        RECT 27.820 7.835 28.020 8.795 ;
        RECT 28.260 5.960 29.715 9.205 ;
        RECT 33.830 10.820 35.350 12.940 ;
        RECT 35.360 7.415 35.560 8.795 ;
        RECT 33.665 5.960 35.120 9.205 ;
        RECT 39.630 18.800 41.150 20.920 ;
        RECT 39.420 13.295 39.620 16.775 ;
        RECT 39.860 11.420 41.315 17.185 ;
        RECT 45.430 18.800 46.950 20.920 ;
        RECT 46.960 12.875 47.160 16.775 ;
        RECT 45.265 11.420 46.720 17.185 ;
        RECT 39.630 10.820 41.150 12.940 ;
        RECT 39.420 5.735 39.620 8.795 ;
        RECT 39.860 5.540 41.315 9.205 ;
        RECT 33.830 20.660 35.350 24.195 ;
        RECT 28.030 19.820 29.550 24.195 ;
        RECT 39.860 3.400 41.380 7.060 ;
        RECT 38.025 14.360 38.775 20.920 ;
        RECT 36.105 11.420 36.855 22.180 ;
        RECT 32.265 11.420 33.015 21.340 ;
        RECT 18.140 13.295 18.340 15.265 ;
        RECT 43.580 13.295 43.780 14.015 ;
        RECT 22.460 12.455 22.660 13.175 ;
        RECT 47.900 12.455 48.100 13.175 ;
        RECT 11.420 14.135 11.620 15.265 ;
        RECT 31.100 13.715 31.300 14.435 ;
        RECT 10.940 12.875 11.140 14.005 ;
        RECT 31.580 13.295 31.780 14.015 ;
        RECT 6.825 5.585 7.575 18.195 ;
        RECT 44.265 17.085 45.015 20.875 ;
        RECT 18.825 15.405 19.575 22.135 ;
        RECT 26.505 6.005 27.255 16.515 ;
        RECT 13.340 7.835 13.540 22.135 ;
        RECT 30.140 7.835 30.340 8.555 ;
        RECT 4.700 7.415 4.900 12.475 ;
        RECT 41.660 7.415 41.860 8.135 ;
        RECT 11.900 7.415 12.100 11.065 ;
        RECT 37.340 10.775 37.540 22.135 ;
        RECT 12.380 6.995 12.580 8.545 ;
        RECT 30.620 8.255 30.820 12.895 ;
        RECT 2.425 16.145 4.275 17.700 ;
        RECT 2.590 17.960 4.110 18.160 ;
        RECT 2.380 15.645 2.580 15.935 ;
        RECT 8.225 16.145 10.075 17.700 ;
        RECT 8.390 17.960 9.910 18.160 ;
        RECT 9.920 15.645 10.120 15.935 ;
        RECT 2.425 8.585 4.275 10.140 ;
        RECT 2.590 10.400 4.110 10.600 ;
        RECT 2.380 8.085 2.580 8.375 ;
        RECT 8.225 8.585 10.075 10.140 ;
        RECT 8.390 10.400 9.910 10.600 ;
        RECT 9.920 8.085 10.120 8.375 ;
        RECT 14.025 16.145 15.875 17.700 ;
        RECT 14.190 17.960 15.710 18.160 ;
        RECT 13.980 15.645 14.180 15.935 ;
        RECT 19.825 16.145 21.675 17.700 ;
        RECT 19.990 17.960 21.510 18.160 ;
        RECT 21.520 15.645 21.720 15.935 ;
        RECT 14.025 8.585 15.875 10.140 ;
        RECT 14.190 10.400 15.710 10.600 ;
        RECT 13.980 8.085 14.180 8.375 ;
        RECT 13.980 5.735 14.180 6.025 ;
        RECT 8.390 23.995 9.910 24.195 ;
        RECT 2.590 23.995 4.110 24.195 ;
        RECT 14.420 3.400 15.940 3.600 ;
        RECT 3.250 18.560 3.450 20.080 ;
        RECT 2.380 14.975 2.580 15.265 ;
        RECT 3.445 13.100 3.645 14.620 ;
        RECT 9.050 20.660 9.250 22.180 ;
        RECT 9.920 12.875 10.120 13.165 ;
        RECT 8.850 13.100 9.050 14.620 ;
        RECT 3.250 11.000 3.450 12.520 ;
        RECT 2.380 7.415 2.580 7.705 ;
        RECT 3.445 5.540 3.645 7.060 ;
        RECT 9.050 11.000 9.250 12.520 ;
        RECT 9.920 6.995 10.120 7.285 ;
        RECT 8.850 5.540 9.050 7.060 ;
        RECT 14.850 18.560 15.050 20.080 ;
        RECT 13.980 14.975 14.180 15.265 ;
        RECT 14.965 13.100 15.165 14.620 ;
        RECT 20.650 20.660 20.850 22.180 ;
        RECT 21.520 12.875 21.720 13.165 ;
        RECT 20.450 13.100 20.650 14.620 ;
        RECT 15.045 5.540 15.245 7.060 ;
        RECT 5.660 13.100 5.860 14.620 ;
        RECT 5.660 18.560 5.860 20.080 ;
        RECT 16.700 11.000 16.900 12.520 ;
        RECT 16.700 20.660 16.900 22.180 ;
        RECT 1.340 11.000 1.540 12.520 ;
        RECT 1.340 18.560 1.540 20.080 ;
        RECT 18.140 14.975 18.340 15.265 ;
        RECT 22.460 12.875 22.660 13.165 ;
        RECT 11.420 14.975 11.620 15.265 ;
        RECT 10.940 12.875 11.140 13.165 ;
        RECT 7.100 5.540 7.300 7.060 ;
        RECT 19.100 20.660 19.300 22.180 ;
        RECT 13.340 20.660 13.540 22.180 ;
        RECT 4.700 11.000 4.900 12.520 ;
        RECT 11.900 7.415 12.100 7.705 ;
        RECT 12.380 6.995 12.580 7.285 ;
        RECT 27.865 16.985 29.715 18.540 ;
        RECT 28.030 18.800 29.550 19.000 ;
        RECT 27.820 16.485 28.020 16.775 ;
        RECT 33.665 16.985 35.515 18.540 ;
        RECT 33.830 18.800 35.350 19.000 ;
        RECT 35.360 16.485 35.560 16.775 ;
        RECT 27.865 9.005 29.715 10.560 ;
        RECT 28.030 10.820 29.550 11.020 ;
        RECT 27.820 8.505 28.020 8.795 ;
        RECT 33.665 9.005 35.515 10.560 ;
        RECT 33.830 10.820 35.350 11.020 ;
        RECT 35.360 8.505 35.560 8.795 ;
        RECT 39.465 16.985 41.315 18.540 ;
        RECT 39.630 18.800 41.150 19.000 ;
        RECT 39.420 16.485 39.620 16.775 ;
        RECT 45.265 16.985 47.115 18.540 ;
        RECT 45.430 18.800 46.950 19.000 ;
        RECT 46.960 16.485 47.160 16.775 ;
        RECT 39.465 9.005 41.315 10.560 ;
        RECT 39.630 10.820 41.150 11.020 ;
        RECT 39.420 8.505 39.620 8.795 ;
        RECT 39.420 5.735 39.620 6.025 ;
        RECT 33.830 23.995 35.350 24.195 ;
        RECT 28.030 23.995 29.550 24.195 ;
        RECT 39.860 3.400 41.380 3.600 ;
        RECT 28.690 19.820 28.890 21.340 ;
        RECT 27.820 13.715 28.020 14.005 ;
        RECT 28.885 14.360 29.085 15.880 ;
        RECT 34.490 20.660 34.690 22.180 ;
        RECT 35.360 13.295 35.560 13.585 ;
        RECT 34.290 14.360 34.490 15.880 ;
        RECT 28.690 11.420 28.890 12.940 ;
        RECT 27.820 7.835 28.020 8.125 ;
        RECT 28.885 5.960 29.085 7.480 ;
        RECT 34.490 11.420 34.690 12.940 ;
        RECT 35.360 7.415 35.560 7.705 ;
        RECT 34.290 5.960 34.490 7.480 ;
        RECT 40.290 19.400 40.490 20.920 ;
        RECT 39.420 13.295 39.620 13.585 ;
        RECT 40.405 11.420 40.605 12.940 ;
        RECT 46.090 19.400 46.290 20.920 ;
        RECT 46.960 12.875 47.160 13.165 ;
        RECT 45.890 11.420 46.090 12.940 ;
        RECT 40.485 5.540 40.685 7.060 ;
        RECT 38.300 14.360 38.500 15.880 ;
        RECT 38.300 19.400 38.500 20.920 ;
        RECT 36.380 11.420 36.580 12.940 ;
        RECT 36.380 20.660 36.580 22.180 ;
        RECT 32.540 11.420 32.740 12.940 ;
        RECT 32.540 19.820 32.740 21.340 ;
        RECT 43.580 13.295 43.780 13.585 ;
        RECT 47.900 12.875 48.100 13.165 ;
        RECT 31.100 13.715 31.300 14.005 ;
        RECT 31.580 13.295 31.780 13.585 ;
        RECT 26.780 5.960 26.980 7.480 ;
        RECT 44.540 19.400 44.740 20.920 ;
        RECT 37.340 20.660 37.540 22.180 ;
        RECT 30.620 11.420 30.820 12.940 ;
        RECT 30.140 7.835 30.340 8.125 ;
        RECT 41.660 7.415 41.860 7.705 ;
      LAYER Metal3 ;
        RECT 18.095 13.340 43.825 13.540 ;
        RECT 22.415 12.500 48.145 12.700 ;
        RECT 11.375 14.180 31.345 14.380 ;
        RECT 10.895 13.760 31.825 13.960 ;
        RECT 6.850 17.120 44.990 18.160 ;
        RECT 18.850 15.440 27.230 16.480 ;
        RECT 13.295 7.880 30.385 8.080 ;
        RECT 4.655 7.460 41.905 7.660 ;
        RECT 11.855 10.820 37.585 11.020 ;
        RECT 12.335 8.300 30.865 8.500 ;
        RECT 13.980 5.735 14.180 6.025 ;
        RECT 39.420 5.735 39.620 6.025 ;
  END
END cml_lat_dup_nx1_i1p5

END LIBRARY
