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
        RECT 15.740 14.135 15.940 14.855 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.540 12.875 20.740 13.595 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 9.085 13.540 9.805 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.020 7.825 9.220 8.545 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.620 20.280 6.820 21.145 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.100 19.595 7.300 20.315 ;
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
        RECT 0.000 25.880 25.440 26.880 ;
    END
  END GND
  PIN VEE
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 25.440 1.000 ;
    END
  END VEE
  OBS
      LAYER Metal1 ;
        RECT 0.200 7.105 25.240 7.605 ;
        RECT 0.200 22.140 25.240 22.640 ;
        RECT 0.200 0.000 0.700 22.640 ;
        RECT 24.740 0.000 25.240 22.640 ;
        RECT 13.335 9.580 14.225 9.740 ;
        RECT 8.135 7.900 9.225 8.060 ;
        RECT 13.935 14.200 15.945 14.360 ;
        RECT 19.735 12.940 20.745 13.100 ;
        RECT 3.000 8.740 3.700 9.320 ;
        RECT 14.600 15.460 21.295 16.040 ;
        RECT 3.195 14.620 9.500 15.200 ;
        RECT 6.370 8.740 15.495 9.320 ;
        RECT 3.000 13.360 7.070 13.940 ;
        RECT 2.335 15.880 6.385 16.040 ;
        RECT 3.000 20.500 21.100 21.080 ;
        RECT 7.535 14.200 8.425 14.360 ;
        RECT 3.000 19.660 15.300 20.240 ;
        RECT 14.025 18.860 15.875 19.100 ;
        RECT 13.975 16.590 15.925 16.830 ;
        RECT 14.600 17.065 15.300 18.620 ;
        RECT 14.600 18.875 15.300 19.085 ;
        RECT 13.975 16.565 14.185 16.855 ;
        RECT 19.825 18.860 21.675 19.100 ;
        RECT 19.775 16.590 21.725 16.830 ;
        RECT 20.400 17.065 21.100 18.620 ;
        RECT 20.400 18.875 21.100 19.085 ;
        RECT 19.775 16.565 19.985 16.855 ;
        RECT 2.425 18.860 4.275 19.100 ;
        RECT 2.375 16.590 4.325 16.830 ;
        RECT 3.000 17.065 3.700 18.620 ;
        RECT 3.000 18.875 3.700 19.085 ;
        RECT 2.375 16.565 2.585 16.855 ;
        RECT 8.225 18.860 10.075 19.100 ;
        RECT 8.175 16.590 10.125 16.830 ;
        RECT 8.800 17.065 9.500 18.620 ;
        RECT 8.800 18.875 9.500 19.085 ;
        RECT 8.175 16.565 8.385 16.855 ;
        RECT 14.025 12.455 15.875 12.695 ;
        RECT 13.975 10.185 15.925 10.425 ;
        RECT 14.600 10.660 15.300 12.215 ;
        RECT 14.600 12.470 15.300 12.680 ;
        RECT 13.975 10.160 14.185 10.450 ;
        RECT 8.225 12.455 10.075 12.695 ;
        RECT 8.175 10.185 10.125 10.425 ;
        RECT 8.800 10.660 9.500 12.215 ;
        RECT 8.800 12.470 9.500 12.680 ;
        RECT 8.175 10.160 8.385 10.450 ;
        RECT 2.425 12.455 4.275 12.695 ;
        RECT 2.375 10.185 4.325 10.425 ;
        RECT 3.000 10.660 3.700 12.215 ;
        RECT 3.000 12.470 3.700 12.680 ;
        RECT 2.375 10.160 2.585 10.450 ;
        RECT 2.870 23.330 3.830 23.630 ;
        RECT 3.000 23.375 3.700 23.585 ;
        RECT 4.690 23.330 5.650 23.630 ;
        RECT 4.820 23.375 5.520 23.585 ;
        RECT 2.870 4.360 3.830 4.660 ;
        RECT 3.000 4.405 3.700 4.615 ;
        RECT 14.600 19.845 15.300 20.055 ;
        RECT 13.975 14.135 14.185 14.425 ;
        RECT 14.600 15.645 15.300 15.855 ;
        RECT 20.400 20.685 21.100 20.895 ;
        RECT 19.775 12.875 19.985 13.165 ;
        RECT 20.595 15.645 21.295 15.855 ;
        RECT 3.000 19.845 3.700 20.055 ;
        RECT 2.375 15.815 2.585 16.105 ;
        RECT 3.195 14.805 3.895 15.015 ;
        RECT 8.800 20.685 9.500 20.895 ;
        RECT 8.175 14.135 8.385 14.425 ;
        RECT 8.800 14.805 9.500 15.015 ;
        RECT 13.975 9.515 14.185 9.805 ;
        RECT 14.795 8.925 15.495 9.135 ;
        RECT 8.175 7.835 8.385 8.125 ;
        RECT 8.995 8.925 9.695 9.135 ;
        RECT 3.000 13.545 3.700 13.755 ;
        RECT 3.000 8.925 3.700 9.135 ;
        RECT 3.000 20.685 3.700 20.895 ;
        RECT 4.820 19.845 5.520 20.055 ;
        RECT 6.370 8.925 7.070 9.135 ;
        RECT 6.370 13.545 7.070 13.755 ;
        RECT 6.135 15.815 6.345 16.105 ;
        RECT 6.135 20.645 6.345 20.935 ;
        RECT 7.575 14.135 7.785 14.425 ;
        RECT 7.575 19.805 7.785 20.095 ;
        RECT 15.735 14.135 15.945 14.425 ;
        RECT 20.535 12.875 20.745 13.165 ;
        RECT 13.335 9.515 13.545 9.805 ;
        RECT 9.015 7.835 9.225 8.125 ;
        RECT 6.615 20.645 6.825 20.935 ;
        RECT 7.095 19.805 7.305 20.095 ;
      LAYER Metal2 ;
        RECT 14.600 18.880 15.300 20.095 ;
        RECT 13.980 14.135 14.180 16.855 ;
        RECT 14.420 15.605 15.875 17.265 ;
        RECT 20.400 18.880 21.100 20.935 ;
        RECT 19.780 12.875 19.980 16.855 ;
        RECT 20.220 15.605 21.675 17.265 ;
        RECT 3.000 18.880 3.700 20.095 ;
        RECT 2.380 15.815 2.580 16.855 ;
        RECT 2.820 14.765 4.275 17.265 ;
        RECT 8.800 18.880 9.500 20.935 ;
        RECT 8.180 14.135 8.380 16.855 ;
        RECT 8.620 14.765 10.075 17.265 ;
        RECT 14.600 12.475 15.300 15.895 ;
        RECT 13.980 9.515 14.180 10.450 ;
        RECT 14.420 8.885 15.875 10.860 ;
        RECT 8.800 12.475 9.500 15.055 ;
        RECT 8.180 7.835 8.380 10.450 ;
        RECT 8.620 8.885 10.075 10.860 ;
        RECT 3.000 12.475 3.700 13.795 ;
        RECT 2.380 5.735 2.580 10.450 ;
        RECT 2.820 8.885 4.275 10.860 ;
        RECT 3.000 20.645 3.700 23.580 ;
        RECT 4.820 19.805 5.520 23.580 ;
        RECT 3.000 4.410 3.700 9.175 ;
        RECT 6.370 8.885 7.070 13.795 ;
        RECT 6.140 15.815 6.340 20.935 ;
        RECT 7.580 14.135 7.780 20.095 ;
        RECT 14.025 17.065 15.875 18.620 ;
        RECT 14.600 18.880 15.300 19.080 ;
        RECT 13.980 16.565 14.180 16.855 ;
        RECT 19.825 17.065 21.675 18.620 ;
        RECT 20.400 18.880 21.100 19.080 ;
        RECT 19.780 16.565 19.980 16.855 ;
        RECT 2.425 17.065 4.275 18.620 ;
        RECT 3.000 18.880 3.700 19.080 ;
        RECT 2.380 16.565 2.580 16.855 ;
        RECT 8.225 17.065 10.075 18.620 ;
        RECT 8.800 18.880 9.500 19.080 ;
        RECT 8.180 16.565 8.380 16.855 ;
        RECT 14.025 10.660 15.875 12.215 ;
        RECT 14.600 12.475 15.300 12.675 ;
        RECT 13.980 10.160 14.180 10.450 ;
        RECT 8.225 10.660 10.075 12.215 ;
        RECT 8.800 12.475 9.500 12.675 ;
        RECT 8.180 10.160 8.380 10.450 ;
        RECT 2.425 10.660 4.275 12.215 ;
        RECT 3.000 12.475 3.700 12.675 ;
        RECT 2.380 10.160 2.580 10.450 ;
        RECT 2.380 5.735 2.580 6.025 ;
        RECT 3.000 23.380 3.700 23.580 ;
        RECT 4.820 23.380 5.520 23.580 ;
        RECT 3.000 4.410 3.700 4.610 ;
        RECT 14.600 19.850 15.300 20.050 ;
        RECT 13.980 14.135 14.180 14.425 ;
        RECT 14.600 15.650 15.300 15.850 ;
        RECT 20.400 20.690 21.100 20.890 ;
        RECT 19.780 12.875 19.980 13.165 ;
        RECT 20.595 15.650 21.295 15.850 ;
        RECT 3.000 19.850 3.700 20.050 ;
        RECT 2.380 15.815 2.580 16.105 ;
        RECT 3.195 14.810 3.895 15.010 ;
        RECT 8.800 20.690 9.500 20.890 ;
        RECT 8.180 14.135 8.380 14.425 ;
        RECT 8.800 14.810 9.500 15.010 ;
        RECT 13.980 9.515 14.180 9.805 ;
        RECT 14.795 8.930 15.495 9.130 ;
        RECT 8.180 7.835 8.380 8.125 ;
        RECT 8.995 8.930 9.695 9.130 ;
        RECT 3.000 13.550 3.700 13.750 ;
        RECT 3.000 8.930 3.700 9.130 ;
        RECT 3.000 20.690 3.700 20.890 ;
        RECT 4.820 19.850 5.520 20.050 ;
        RECT 6.370 8.930 7.070 9.130 ;
        RECT 6.370 13.550 7.070 13.750 ;
        RECT 6.140 15.815 6.340 16.105 ;
        RECT 6.140 20.645 6.340 20.935 ;
        RECT 7.580 14.135 7.780 14.425 ;
        RECT 7.580 19.805 7.780 20.095 ;
      LAYER Metal3 ;
        RECT 2.380 5.735 2.580 6.025 ;
  END
END cml_lat_nx1_i0p5

END LIBRARY
