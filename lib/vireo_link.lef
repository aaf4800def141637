VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vl_fill_1
  CLASS CORE SPACER ;
  FOREIGN vl_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE vl_site12t ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 0.480 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
    END
  END VSS
END vl_fill_1

MACRO vl_inv_1
  CLASS CORE ;
  FOREIGN vl_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE vl_site12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.120 1.600 0.360 3.000 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.875 0.520 1.305 4.500 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.440 5.260 ;
        RECT 0.385 3.420 0.545 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 0.220 0.545 1.220 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
END vl_inv_1

MACRO vl_rx_1
  CLASS CORE ;
  FOREIGN vl_rx_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.600 BY 5.040 ;
  SYMMETRY X Y ;
  SITE vl_site12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.040000 ;
    ANTENNADIFFAREA 0.720000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.780 2.670 0.940 3.410 ;
        RECT 1.800 2.670 1.960 3.410 ;
        RECT 0.780 2.480 1.960 2.670 ;
        RECT 0.780 2.300 0.940 2.480 ;
        RECT 0.615 1.900 0.940 2.300 ;
        RECT 0.780 1.170 0.940 1.900 ;
        RECT 1.800 1.170 1.960 2.480 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.950000 ;
    PORT
      LAYER Metal1 ;
        RECT 8.460 2.300 8.620 4.500 ;
        RECT 8.460 1.900 8.985 2.300 ;
        RECT 8.460 0.520 8.620 1.900 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 9.600 5.260 ;
        RECT 1.290 2.850 1.450 4.820 ;
        RECT 2.310 2.850 2.470 4.820 ;
        RECT 3.330 2.850 3.490 4.820 ;
        RECT 4.350 2.850 4.510 4.820 ;
        RECT 5.910 3.790 6.070 4.820 ;
        RECT 6.930 3.040 7.090 4.820 ;
        RECT 7.950 3.040 8.110 4.820 ;
        RECT 8.970 3.040 9.130 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.230 0.220 0.470 1.660 ;
        RECT 1.290 0.220 1.450 2.280 ;
        RECT 2.310 0.220 2.470 2.280 ;
        RECT 3.330 0.220 3.490 2.280 ;
        RECT 4.350 0.220 4.510 2.280 ;
        RECT 5.330 0.220 5.570 1.660 ;
        RECT 5.910 0.220 6.070 0.980 ;
        RECT 6.930 0.220 7.090 1.480 ;
        RECT 7.950 0.220 8.110 1.480 ;
        RECT 8.970 0.220 9.130 1.480 ;
        RECT 0.000 -0.220 9.600 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.820 2.670 2.980 3.410 ;
        RECT 3.840 2.670 4.000 3.410 ;
        RECT 4.860 2.670 5.020 3.410 ;
        RECT 2.820 2.480 5.020 2.670 ;
        RECT 2.820 1.170 2.980 2.480 ;
        RECT 3.840 1.170 4.000 2.480 ;
        RECT 4.860 2.160 5.020 2.480 ;
        RECT 6.060 2.160 6.220 2.210 ;
        RECT 4.860 2.000 6.220 2.160 ;
        RECT 4.860 1.170 5.020 2.000 ;
        RECT 6.060 1.950 6.220 2.000 ;
        RECT 6.420 2.160 6.580 4.500 ;
        RECT 7.080 2.160 7.240 2.210 ;
        RECT 6.420 2.000 7.240 2.160 ;
        RECT 6.420 0.520 6.580 2.000 ;
        RECT 7.080 1.950 7.240 2.000 ;
        RECT 7.440 2.160 7.600 4.500 ;
        RECT 8.100 2.160 8.260 2.210 ;
        RECT 7.440 2.000 8.260 2.160 ;
        RECT 7.440 0.520 7.600 2.000 ;
        RECT 8.100 1.950 8.260 2.000 ;
  END
END vl_rx_1

MACRO vl_sdrv_1
  CLASS CORE ;
  FOREIGN vl_sdrv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 5.040 ;
  SYMMETRY X Y ;
  SITE vl_site12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.442000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.675 2.375 6.735 2.690 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    ANTENNADIFFAREA 3.800000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 2.315 0.675 2.930 ;
        RECT 1.225 2.315 1.385 4.500 ;
        RECT 2.245 2.315 2.405 4.500 ;
        RECT 3.265 2.315 3.425 4.500 ;
        RECT 4.285 2.315 4.445 4.500 ;
        RECT 0.515 1.995 4.445 2.315 ;
        RECT 0.515 1.590 0.675 1.995 ;
        RECT 1.225 0.520 1.385 1.995 ;
        RECT 2.245 0.520 2.405 1.995 ;
        RECT 3.265 0.520 3.425 1.995 ;
        RECT 4.285 0.520 4.445 1.995 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 7.200 5.260 ;
        RECT 0.715 3.220 0.875 4.820 ;
        RECT 1.735 3.040 1.895 4.820 ;
        RECT 2.755 3.040 2.915 4.820 ;
        RECT 3.775 3.040 3.935 4.820 ;
        RECT 4.795 3.040 4.955 4.820 ;
        RECT 5.875 3.040 6.035 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.715 0.220 0.875 1.300 ;
        RECT 1.735 0.220 1.895 1.480 ;
        RECT 2.755 0.220 2.915 1.480 ;
        RECT 3.775 0.220 3.935 1.480 ;
        RECT 4.795 0.220 4.955 1.480 ;
        RECT 5.875 0.220 6.035 1.480 ;
        RECT 0.000 -0.220 7.200 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 5.335 3.790 5.495 4.500 ;
        RECT 5.310 3.500 5.520 3.790 ;
        RECT 0.175 1.220 0.335 3.450 ;
        RECT 5.335 2.840 5.495 3.500 ;
        RECT 6.695 3.200 6.855 4.500 ;
        RECT 6.695 3.040 7.075 3.200 ;
        RECT 4.635 2.680 5.495 2.840 ;
        RECT 5.115 2.000 6.255 2.160 ;
        RECT 6.915 1.820 7.075 3.040 ;
        RECT 4.635 1.660 7.075 1.820 ;
        RECT 5.335 0.520 5.495 1.660 ;
        RECT 6.695 1.145 6.855 1.480 ;
        RECT 6.670 0.855 6.880 1.145 ;
        RECT 6.695 0.520 6.855 0.855 ;
      LAYER Metal2 ;
        RECT 5.270 3.745 5.560 3.790 ;
        RECT 5.270 3.545 6.875 3.745 ;
        RECT 5.270 3.500 5.560 3.545 ;
        RECT 6.675 1.145 6.875 3.545 ;
        RECT 6.630 0.855 6.920 1.145 ;
  END
END vl_sdrv_1

MACRO vl_tap
  CLASS CORE WELLTAP ;
  FOREIGN vl_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE vl_site12t ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 0.960 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
END vl_tap

MACRO vl_wdrv_1
  CLASS CORE ;
  FOREIGN vl_wdrv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 5.040 ;
  SYMMETRY X Y ;
  SITE vl_site12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.120 1.600 0.360 3.000 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.833000 ;
    ANTENNADIFFAREA 2.679000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.225 2.560 2.385 4.500 ;
        RECT 3.865 2.560 4.025 4.500 ;
        RECT 5.505 2.560 5.665 4.500 ;
        RECT 1.525 2.400 7.090 2.560 ;
        RECT 6.830 1.820 7.090 2.400 ;
        RECT 2.225 1.660 7.090 1.820 ;
        RECT 2.225 0.520 2.385 1.660 ;
        RECT 3.865 0.520 4.025 1.660 ;
        RECT 5.505 0.520 5.665 1.660 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 7.200 5.260 ;
        RECT 0.385 3.640 0.545 4.820 ;
        RECT 1.405 3.190 1.565 4.820 ;
        RECT 3.045 3.190 3.205 4.820 ;
        RECT 4.685 3.190 4.845 4.820 ;
        RECT 6.325 3.190 6.485 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 0.220 0.545 1.080 ;
        RECT 1.405 0.220 1.565 1.480 ;
        RECT 3.045 0.220 3.205 1.480 ;
        RECT 4.685 0.220 4.845 1.480 ;
        RECT 6.325 0.220 6.485 1.480 ;
        RECT 0.000 -0.220 7.200 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.895 2.160 1.055 4.500 ;
        RECT 0.895 2.000 5.715 2.160 ;
        RECT 0.895 0.520 1.055 2.000 ;
  END
END vl_wdrv_1

END LIBRARY
