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
        RECT 1.340 16.225 1.540 16.945 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.620 12.955 18.820 16.945 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.140 10.775 18.340 13.165 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.940 10.380 23.140 12.745 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.460 12.455 10.660 14.200 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 10.580 13.540 12.440 ;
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
        RECT 13.935 12.940 19.345 13.100 ;
        RECT 19.005 12.520 23.145 12.680 ;
        RECT 0.880 16.720 7.825 16.880 ;
        RECT 9.875 16.720 18.825 16.880 ;
        RECT 15.000 5.380 15.290 7.220 ;
        RECT 3.400 14.620 16.945 16.460 ;
        RECT 14.805 20.080 16.945 21.920 ;
        RECT 3.400 5.380 9.095 7.220 ;
        RECT 20.605 20.080 24.520 21.920 ;
        RECT 14.920 10.420 20.695 12.260 ;
        RECT 9.005 12.520 13.715 14.360 ;
        RECT 9.005 20.080 14.585 21.920 ;
        RECT 0.920 10.420 14.700 12.260 ;
        RECT 0.920 20.500 8.785 22.340 ;
        RECT 0.880 5.800 3.180 5.960 ;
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
        RECT 2.425 19.420 4.275 19.660 ;
        RECT 2.375 17.150 4.325 17.390 ;
        RECT 3.000 17.625 3.700 19.180 ;
        RECT 2.590 19.435 4.110 19.645 ;
        RECT 2.375 17.125 2.585 17.415 ;
        RECT 8.225 19.420 10.075 19.660 ;
        RECT 8.175 17.150 10.125 17.390 ;
        RECT 8.800 17.625 9.500 19.180 ;
        RECT 8.390 19.435 9.910 19.645 ;
        RECT 9.915 17.125 10.125 17.415 ;
        RECT 2.425 9.960 4.275 10.200 ;
        RECT 2.375 7.690 4.325 7.930 ;
        RECT 3.000 8.165 3.700 9.720 ;
        RECT 2.590 9.975 4.110 10.185 ;
        RECT 2.375 7.665 2.585 7.955 ;
        RECT 8.225 9.960 10.075 10.200 ;
        RECT 8.175 7.690 10.125 7.930 ;
        RECT 8.800 8.165 9.500 9.720 ;
        RECT 8.390 9.975 9.910 10.185 ;
        RECT 9.915 7.665 10.125 7.955 ;
        RECT 14.025 19.420 15.875 19.660 ;
        RECT 13.975 17.150 15.925 17.390 ;
        RECT 14.600 17.625 15.300 19.180 ;
        RECT 14.190 19.435 15.710 19.645 ;
        RECT 13.975 17.125 14.185 17.415 ;
        RECT 19.825 19.420 21.675 19.660 ;
        RECT 19.775 17.150 21.725 17.390 ;
        RECT 20.400 17.625 21.100 19.180 ;
        RECT 19.990 19.435 21.510 19.645 ;
        RECT 21.515 17.125 21.725 17.415 ;
        RECT 14.025 9.960 15.875 10.200 ;
        RECT 13.975 7.690 15.925 7.930 ;
        RECT 14.600 8.165 15.300 9.720 ;
        RECT 14.190 9.975 15.710 10.185 ;
        RECT 13.975 7.665 14.185 7.955 ;
        RECT 8.170 23.945 10.130 24.245 ;
        RECT 8.390 23.990 9.910 24.200 ;
        RECT 2.370 23.945 4.330 24.245 ;
        RECT 2.590 23.990 4.110 24.200 ;
        RECT 14.200 3.350 16.160 3.650 ;
        RECT 14.420 3.395 15.940 3.605 ;
        RECT 3.245 20.660 3.455 22.180 ;
        RECT 2.375 16.655 2.585 16.945 ;
        RECT 3.440 14.780 3.650 16.300 ;
        RECT 9.045 20.240 9.255 21.760 ;
        RECT 9.915 16.655 10.125 16.945 ;
        RECT 8.845 14.780 9.055 16.300 ;
        RECT 3.245 10.580 3.455 12.100 ;
        RECT 2.375 5.735 2.585 6.025 ;
        RECT 3.440 5.540 3.650 7.060 ;
        RECT 9.045 12.680 9.255 14.200 ;
        RECT 9.915 5.315 10.125 5.605 ;
        RECT 8.845 5.540 9.055 7.060 ;
        RECT 14.845 20.240 15.055 21.760 ;
        RECT 13.975 12.875 14.185 13.165 ;
        RECT 14.960 10.580 15.170 12.100 ;
        RECT 20.645 20.240 20.855 21.760 ;
        RECT 21.515 12.455 21.725 12.745 ;
        RECT 20.445 10.580 20.655 12.100 ;
        RECT 15.040 5.540 15.250 7.060 ;
        RECT 16.695 14.780 16.905 16.300 ;
        RECT 16.695 20.240 16.905 21.760 ;
        RECT 12.855 12.680 13.065 14.200 ;
        RECT 12.855 20.240 13.065 21.760 ;
        RECT 6.615 10.580 6.825 12.100 ;
        RECT 6.615 20.660 6.825 22.180 ;
        RECT 18.135 12.875 18.345 13.165 ;
        RECT 22.935 12.455 23.145 12.745 ;
        RECT 1.335 16.655 1.545 16.945 ;
        RECT 18.615 16.655 18.825 16.945 ;
        RECT 10.455 12.680 10.665 14.200 ;
        RECT 13.335 10.580 13.545 12.100 ;
        RECT 19.095 12.875 19.305 13.165 ;
        RECT 22.455 12.455 22.665 12.745 ;
        RECT 7.575 16.655 7.785 16.945 ;
        RECT 17.655 16.655 17.865 16.945 ;
        RECT 5.175 5.540 5.385 7.060 ;
        RECT 23.895 20.240 24.105 21.760 ;
        RECT 11.415 12.680 11.625 14.200 ;
        RECT 10.935 10.580 11.145 12.100 ;
        RECT 1.815 5.735 2.025 6.025 ;
        RECT 11.895 5.315 12.105 5.605 ;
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
      LAYER Metal2 ;
        RECT 2.590 19.440 4.110 22.180 ;
        RECT 2.380 16.655 2.580 17.415 ;
        RECT 2.820 14.780 4.275 17.825 ;
        RECT 8.390 19.440 9.910 21.760 ;
        RECT 9.920 16.655 10.120 17.415 ;
        RECT 8.225 14.780 9.680 17.825 ;
        RECT 2.590 9.980 4.110 12.100 ;
        RECT 2.380 5.735 2.580 7.955 ;
        RECT 2.820 5.540 4.275 8.365 ;
        RECT 8.390 9.980 9.910 14.200 ;
        RECT 9.920 5.315 10.120 7.955 ;
        RECT 8.225 5.540 9.680 8.365 ;
        RECT 14.190 19.440 15.710 21.760 ;
        RECT 13.980 12.875 14.180 17.415 ;
        RECT 14.420 10.580 15.875 17.825 ;
        RECT 19.990 19.440 21.510 21.760 ;
        RECT 21.520 12.455 21.720 17.415 ;
        RECT 19.825 10.580 21.280 17.825 ;
        RECT 14.190 9.980 15.710 12.100 ;
        RECT 13.980 5.735 14.180 7.955 ;
        RECT 14.420 5.540 15.875 8.365 ;
        RECT 8.390 20.240 9.910 24.195 ;
        RECT 2.590 20.660 4.110 24.195 ;
        RECT 14.420 3.400 15.940 7.060 ;
        RECT 16.425 14.780 17.175 21.760 ;
        RECT 12.585 12.680 13.335 21.760 ;
        RECT 6.345 10.580 7.095 22.180 ;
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
        RECT 19.100 12.875 19.300 13.595 ;
        RECT 32.060 13.295 32.260 14.015 ;
        RECT 22.460 12.455 22.660 13.175 ;
        RECT 31.580 12.875 31.780 13.595 ;
        RECT 7.580 16.655 7.780 17.375 ;
        RECT 45.500 16.235 45.700 17.365 ;
        RECT 17.660 13.715 17.860 16.945 ;
        RECT 34.460 13.715 34.660 14.435 ;
        RECT 4.905 5.585 5.655 9.375 ;
        RECT 27.945 8.265 28.695 21.295 ;
        RECT 23.625 11.205 24.375 21.715 ;
        RECT 38.985 5.585 39.735 12.315 ;
        RECT 11.420 9.935 11.620 14.155 ;
        RECT 45.980 7.835 46.180 10.225 ;
        RECT 10.940 10.355 11.140 12.055 ;
        RECT 40.220 7.415 40.420 10.645 ;
        RECT 1.820 5.735 2.020 7.705 ;
        RECT 44.540 7.415 44.740 12.895 ;
        RECT 11.900 5.315 12.100 20.725 ;
        RECT 45.020 19.865 45.220 21.295 ;
        RECT 2.425 17.625 4.275 19.180 ;
        RECT 2.590 19.440 4.110 19.640 ;
        RECT 2.380 17.125 2.580 17.415 ;
        RECT 8.225 17.625 10.075 19.180 ;
        RECT 8.390 19.440 9.910 19.640 ;
        RECT 9.920 17.125 10.120 17.415 ;
        RECT 2.425 8.165 4.275 9.720 ;
        RECT 2.590 9.980 4.110 10.180 ;
        RECT 2.380 7.665 2.580 7.955 ;
        RECT 8.225 8.165 10.075 9.720 ;
        RECT 8.390 9.980 9.910 10.180 ;
        RECT 9.920 7.665 10.120 7.955 ;
        RECT 14.025 17.625 15.875 19.180 ;
        RECT 14.190 19.440 15.710 19.640 ;
        RECT 13.980 17.125 14.180 17.415 ;
        RECT 19.825 17.625 21.675 19.180 ;
        RECT 19.990 19.440 21.510 19.640 ;
        RECT 21.520 17.125 21.720 17.415 ;
        RECT 14.025 8.165 15.875 9.720 ;
        RECT 14.190 9.980 15.710 10.180 ;
        RECT 13.980 7.665 14.180 7.955 ;
        RECT 13.980 5.735 14.180 6.025 ;
        RECT 8.390 23.995 9.910 24.195 ;
        RECT 2.590 23.995 4.110 24.195 ;
        RECT 14.420 3.400 15.940 3.600 ;
        RECT 3.250 20.660 3.450 22.180 ;
        RECT 2.380 16.655 2.580 16.945 ;
        RECT 3.445 14.780 3.645 16.300 ;
        RECT 9.050 20.240 9.250 21.760 ;
        RECT 9.920 16.655 10.120 16.945 ;
        RECT 8.850 14.780 9.050 16.300 ;
        RECT 3.250 10.580 3.450 12.100 ;
        RECT 2.380 5.735 2.580 6.025 ;
        RECT 3.445 5.540 3.645 7.060 ;
        RECT 9.050 12.680 9.250 14.200 ;
        RECT 9.920 5.315 10.120 5.605 ;
        RECT 8.850 5.540 9.050 7.060 ;
        RECT 14.850 20.240 15.050 21.760 ;
        RECT 13.980 12.875 14.180 13.165 ;
        RECT 14.965 10.580 15.165 12.100 ;
        RECT 20.650 20.240 20.850 21.760 ;
        RECT 21.520 12.455 21.720 12.745 ;
        RECT 20.450 10.580 20.650 12.100 ;
        RECT 15.045 5.540 15.245 7.060 ;
        RECT 16.700 14.780 16.900 16.300 ;
        RECT 16.700 20.240 16.900 21.760 ;
        RECT 12.860 12.680 13.060 14.200 ;
        RECT 12.860 20.240 13.060 21.760 ;
        RECT 6.620 10.580 6.820 12.100 ;
        RECT 6.620 20.660 6.820 22.180 ;
        RECT 19.100 12.875 19.300 13.165 ;
        RECT 22.460 12.455 22.660 12.745 ;
        RECT 7.580 16.655 7.780 16.945 ;
        RECT 17.660 16.655 17.860 16.945 ;
        RECT 5.180 5.540 5.380 7.060 ;
        RECT 23.900 20.240 24.100 21.760 ;
        RECT 11.420 12.680 11.620 14.200 ;
        RECT 10.940 10.580 11.140 12.100 ;
        RECT 1.820 5.735 2.020 6.025 ;
        RECT 11.900 5.315 12.100 5.605 ;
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
      LAYER Metal3 ;
        RECT 19.055 13.340 32.305 13.540 ;
        RECT 22.415 12.920 31.825 13.120 ;
        RECT 7.535 17.120 45.745 17.320 ;
        RECT 17.615 13.760 34.705 13.960 ;
        RECT 4.930 8.300 28.670 9.340 ;
        RECT 23.650 11.240 39.710 12.280 ;
        RECT 11.375 9.980 46.225 10.180 ;
        RECT 10.895 10.400 40.465 10.600 ;
        RECT 1.775 7.460 44.785 7.660 ;
        RECT 11.855 20.480 45.265 20.680 ;
        RECT 13.980 5.735 14.180 6.025 ;
        RECT 36.700 5.735 36.900 6.025 ;
  END
END cml_lat_dup_nx1_i1p5

END LIBRARY
