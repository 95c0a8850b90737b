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
        RECT 13.340 12.445 13.540 13.165 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.380 12.730 12.580 13.585 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.700 14.545 16.900 15.265 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.460 10.575 22.660 15.265 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.140 10.575 6.340 12.520 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.660 11.000 5.860 13.280 ;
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
        RECT 13.935 15.040 17.425 15.200 ;
        RECT 19.055 15.040 24.560 15.200 ;
        RECT 0.880 12.940 13.755 13.100 ;
        RECT 9.315 13.360 13.105 13.520 ;
        RECT 15.000 5.800 15.290 7.640 ;
        RECT 3.400 13.360 9.095 15.200 ;
        RECT 5.615 18.400 15.095 20.240 ;
        RECT 3.400 5.800 11.185 7.640 ;
        RECT 18.605 20.500 23.665 22.340 ;
        RECT 14.920 12.940 20.695 14.780 ;
        RECT 6.135 10.840 22.225 12.680 ;
        RECT 0.880 20.500 18.385 22.340 ;
        RECT 0.880 10.840 5.915 12.680 ;
        RECT 0.880 18.400 5.395 20.240 ;
        RECT 0.880 5.380 9.695 5.540 ;
        RECT 9.875 5.380 16.465 5.540 ;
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
        RECT 2.425 10.155 4.275 10.395 ;
        RECT 2.375 7.885 4.325 8.125 ;
        RECT 3.000 8.360 3.700 9.915 ;
        RECT 2.590 10.170 4.110 10.380 ;
        RECT 2.375 7.860 2.585 8.150 ;
        RECT 8.225 10.155 10.075 10.395 ;
        RECT 8.175 7.885 10.125 8.125 ;
        RECT 8.800 8.360 9.500 9.915 ;
        RECT 8.390 10.170 9.910 10.380 ;
        RECT 9.915 7.860 10.125 8.150 ;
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
        RECT 14.025 10.155 15.875 10.395 ;
        RECT 13.975 7.885 15.925 8.125 ;
        RECT 14.600 8.360 15.300 9.915 ;
        RECT 14.190 10.170 15.710 10.380 ;
        RECT 13.975 7.860 14.185 8.150 ;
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
        RECT 9.915 13.295 10.125 13.585 ;
        RECT 8.845 13.520 9.055 15.040 ;
        RECT 3.245 11.000 3.455 12.520 ;
        RECT 2.375 5.315 2.585 5.605 ;
        RECT 3.440 5.960 3.650 7.480 ;
        RECT 9.045 11.000 9.255 12.520 ;
        RECT 9.915 5.315 10.125 5.605 ;
        RECT 8.845 5.960 9.055 7.480 ;
        RECT 14.845 18.560 15.055 20.080 ;
        RECT 13.975 14.975 14.185 15.265 ;
        RECT 14.960 13.100 15.170 14.620 ;
        RECT 20.645 20.660 20.855 22.180 ;
        RECT 21.515 14.975 21.725 15.265 ;
        RECT 20.445 13.100 20.655 14.620 ;
        RECT 15.040 5.960 15.250 7.480 ;
        RECT 5.655 13.520 5.865 15.040 ;
        RECT 5.655 18.560 5.865 20.080 ;
        RECT 18.135 11.000 18.345 12.520 ;
        RECT 18.135 20.660 18.345 22.180 ;
        RECT 1.335 11.000 1.545 12.520 ;
        RECT 1.335 18.560 1.545 20.080 ;
        RECT 16.695 14.975 16.905 15.265 ;
        RECT 22.455 14.975 22.665 15.265 ;
        RECT 13.335 12.875 13.545 13.165 ;
        RECT 12.375 13.295 12.585 13.585 ;
        RECT 6.135 11.000 6.345 12.520 ;
        RECT 5.655 11.000 5.865 12.520 ;
        RECT 17.175 14.975 17.385 15.265 ;
        RECT 19.095 14.975 19.305 15.265 ;
        RECT 11.895 12.875 12.105 13.165 ;
        RECT 12.855 13.295 13.065 13.585 ;
        RECT 10.935 5.960 11.145 7.480 ;
        RECT 23.415 20.660 23.625 22.180 ;
        RECT 21.975 11.000 22.185 12.520 ;
        RECT 4.695 18.560 4.905 20.080 ;
        RECT 7.095 5.315 7.305 5.605 ;
        RECT 16.215 5.315 16.425 5.605 ;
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
      LAYER Metal2 ;
        RECT 2.590 17.960 4.110 20.080 ;
        RECT 2.380 12.875 2.580 15.935 ;
        RECT 2.820 13.520 4.275 16.345 ;
        RECT 8.390 17.960 9.910 22.180 ;
        RECT 9.920 13.295 10.120 15.935 ;
        RECT 8.225 13.520 9.680 16.345 ;
        RECT 2.590 10.175 4.110 12.520 ;
        RECT 2.380 5.315 2.580 8.150 ;
        RECT 2.820 5.960 4.275 8.560 ;
        RECT 8.390 10.175 9.910 12.520 ;
        RECT 9.920 5.315 10.120 8.150 ;
        RECT 8.225 5.960 9.680 8.560 ;
        RECT 14.190 17.960 15.710 20.080 ;
        RECT 13.980 14.975 14.180 15.935 ;
        RECT 14.420 13.100 15.875 16.345 ;
        RECT 19.990 17.960 21.510 22.180 ;
        RECT 21.520 14.975 21.720 15.935 ;
        RECT 19.825 13.100 21.280 16.345 ;
        RECT 14.190 10.175 15.710 14.620 ;
        RECT 13.980 5.735 14.180 8.150 ;
        RECT 14.420 5.960 15.875 8.560 ;
        RECT 8.390 20.660 9.910 24.195 ;
        RECT 2.590 18.560 4.110 24.195 ;
        RECT 14.420 3.400 15.940 7.480 ;
        RECT 5.385 13.520 6.135 20.080 ;
        RECT 17.865 11.000 18.615 22.180 ;
        RECT 1.065 11.000 1.815 20.080 ;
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
        RECT 17.180 14.975 17.380 15.695 ;
        RECT 33.500 14.975 33.700 15.695 ;
        RECT 19.100 14.975 19.300 16.105 ;
        RECT 28.220 14.975 28.420 16.105 ;
        RECT 11.900 12.035 12.100 13.165 ;
        RECT 49.340 12.035 49.540 13.165 ;
        RECT 12.860 13.295 13.060 14.015 ;
        RECT 34.460 13.715 34.660 14.845 ;
        RECT 10.665 6.005 11.415 10.215 ;
        RECT 31.305 9.105 32.055 20.035 ;
        RECT 23.145 20.445 23.895 22.135 ;
        RECT 37.545 6.005 38.295 21.555 ;
        RECT 21.980 7.835 22.180 12.475 ;
        RECT 48.860 6.995 49.060 8.125 ;
        RECT 4.700 8.255 4.900 20.035 ;
        RECT 33.980 5.315 34.180 8.545 ;
        RECT 7.100 5.315 7.300 6.865 ;
        RECT 40.220 6.575 40.420 22.135 ;
        RECT 16.220 5.315 16.420 11.065 ;
        RECT 45.980 10.775 46.180 12.475 ;
        RECT 2.425 16.145 4.275 17.700 ;
        RECT 2.590 17.960 4.110 18.160 ;
        RECT 2.380 15.645 2.580 15.935 ;
        RECT 8.225 16.145 10.075 17.700 ;
        RECT 8.390 17.960 9.910 18.160 ;
        RECT 9.920 15.645 10.120 15.935 ;
        RECT 2.425 8.360 4.275 9.915 ;
        RECT 2.590 10.175 4.110 10.375 ;
        RECT 2.380 7.860 2.580 8.150 ;
        RECT 8.225 8.360 10.075 9.915 ;
        RECT 8.390 10.175 9.910 10.375 ;
        RECT 9.920 7.860 10.120 8.150 ;
        RECT 14.025 16.145 15.875 17.700 ;
        RECT 14.190 17.960 15.710 18.160 ;
        RECT 13.980 15.645 14.180 15.935 ;
        RECT 19.825 16.145 21.675 17.700 ;
        RECT 19.990 17.960 21.510 18.160 ;
        RECT 21.520 15.645 21.720 15.935 ;
        RECT 14.025 8.360 15.875 9.915 ;
        RECT 14.190 10.175 15.710 10.375 ;
        RECT 13.980 7.860 14.180 8.150 ;
        RECT 13.980 5.735 14.180 6.025 ;
        RECT 8.390 23.995 9.910 24.195 ;
        RECT 2.590 23.995 4.110 24.195 ;
        RECT 14.420 3.400 15.940 3.600 ;
        RECT 3.250 18.560 3.450 20.080 ;
        RECT 2.380 12.875 2.580 13.165 ;
        RECT 3.445 13.520 3.645 15.040 ;
        RECT 9.050 20.660 9.250 22.180 ;
        RECT 9.920 13.295 10.120 13.585 ;
        RECT 8.850 13.520 9.050 15.040 ;
        RECT 3.250 11.000 3.450 12.520 ;
        RECT 2.380 5.315 2.580 5.605 ;
        RECT 3.445 5.960 3.645 7.480 ;
        RECT 9.050 11.000 9.250 12.520 ;
        RECT 9.920 5.315 10.120 5.605 ;
        RECT 8.850 5.960 9.050 7.480 ;
        RECT 14.850 18.560 15.050 20.080 ;
        RECT 13.980 14.975 14.180 15.265 ;
        RECT 14.965 13.100 15.165 14.620 ;
        RECT 20.650 20.660 20.850 22.180 ;
        RECT 21.520 14.975 21.720 15.265 ;
        RECT 20.450 13.100 20.650 14.620 ;
        RECT 15.045 5.960 15.245 7.480 ;
        RECT 5.660 13.520 5.860 15.040 ;
        RECT 5.660 18.560 5.860 20.080 ;
        RECT 18.140 11.000 18.340 12.520 ;
        RECT 18.140 20.660 18.340 22.180 ;
        RECT 1.340 11.000 1.540 12.520 ;
        RECT 1.340 18.560 1.540 20.080 ;
        RECT 17.180 14.975 17.380 15.265 ;
        RECT 19.100 14.975 19.300 15.265 ;
        RECT 11.900 12.875 12.100 13.165 ;
        RECT 12.860 13.295 13.060 13.585 ;
        RECT 10.940 5.960 11.140 7.480 ;
        RECT 23.420 20.660 23.620 22.180 ;
        RECT 21.980 11.000 22.180 12.520 ;
        RECT 4.700 18.560 4.900 20.080 ;
        RECT 7.100 5.315 7.300 5.605 ;
        RECT 16.220 5.315 16.420 5.605 ;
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
      LAYER Metal3 ;
        RECT 17.135 15.440 33.745 15.640 ;
        RECT 19.055 15.860 28.465 16.060 ;
        RECT 11.855 12.080 49.585 12.280 ;
        RECT 12.815 13.760 34.705 13.960 ;
        RECT 10.690 9.140 32.030 10.180 ;
        RECT 23.170 20.480 38.270 21.520 ;
        RECT 21.935 7.880 49.105 8.080 ;
        RECT 4.655 8.300 34.225 8.500 ;
        RECT 7.055 6.620 40.465 6.820 ;
        RECT 16.175 10.820 46.225 11.020 ;
        RECT 13.980 5.735 14.180 6.025 ;
        RECT 36.700 5.735 36.900 6.025 ;
  END
END cml_lat_dup_nx1_i1p5

END LIBRARY
