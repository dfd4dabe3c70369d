# LEF of otr_ebufn_8, written by Magic through layout/build.tcl from its fold file and cells/otr_ebufn_8/otr_ebufn_8.tcl
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO otr_ebufn_8
  CLASS CORE ;
  FOREIGN otr_ebufn_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 7.560 ;
  SYMMETRY X Y ;
  SITE otr_DoubleSite ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.362400 ;
    PORT
      LAYER Metal2 ;
        RECT 2.705 4.495 2.905 6.610 ;
        RECT 2.705 0.950 2.905 3.040 ;
        RECT 4.745 0.950 4.945 3.040 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.421200 ;
    PORT
      LAYER Metal2 ;
        RECT 0.410 1.760 0.610 2.480 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.638000 ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 5.085 4.180 5.585 ;
        RECT 5.510 5.085 5.710 5.585 ;
        RECT 3.980 4.885 5.710 5.085 ;
        RECT 1.940 2.220 2.140 2.265 ;
        RECT 1.460 2.020 2.140 2.220 ;
        RECT 1.460 1.300 1.660 2.020 ;
        RECT 1.940 1.975 2.140 2.020 ;
    END
  END TE_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 4.000 0.895 5.020 ;
        RECT 1.655 4.000 1.915 4.720 ;
        RECT 3.695 4.000 3.955 4.380 ;
        RECT 5.735 4.000 5.995 4.720 ;
        RECT 0.000 3.560 7.200 4.000 ;
        RECT 0.125 2.540 0.385 3.560 ;
        RECT 1.145 2.880 1.405 3.560 ;
        RECT 1.655 2.840 1.915 3.560 ;
        RECT 5.735 2.840 5.995 3.560 ;
        RECT 6.755 2.880 7.015 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 0.220 0.845 0.910 ;
        RECT 1.655 0.220 1.915 1.200 ;
        RECT 3.695 0.220 3.955 0.860 ;
        RECT 5.735 0.220 5.995 0.860 ;
        RECT 0.000 -0.220 7.200 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 7.200 7.780 ;
        RECT 1.655 6.360 1.915 7.340 ;
        RECT 3.695 6.700 3.955 7.340 ;
        RECT 5.735 6.700 5.995 7.340 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.145 6.180 1.405 6.860 ;
        RECT 2.165 6.700 2.425 7.160 ;
        RECT 2.675 6.570 2.935 6.860 ;
        RECT 3.185 6.700 3.445 7.160 ;
        RECT 4.205 6.700 4.465 7.160 ;
        RECT 2.660 6.520 2.950 6.570 ;
        RECT 4.715 6.520 4.975 6.860 ;
        RECT 5.225 6.700 5.485 7.160 ;
        RECT 6.245 6.700 6.505 7.160 ;
        RECT 6.755 6.520 7.015 6.860 ;
        RECT 2.660 6.360 7.015 6.520 ;
        RECT 1.145 5.880 6.280 6.180 ;
        RECT 6.475 5.880 6.790 6.180 ;
        RECT 0.865 5.290 4.240 5.590 ;
        RECT 4.945 5.290 5.255 5.590 ;
        RECT 5.455 5.290 5.770 5.590 ;
        RECT 1.145 4.520 1.405 5.020 ;
        RECT 2.660 4.720 2.950 4.745 ;
        RECT 2.660 4.560 4.975 4.720 ;
        RECT 2.660 4.535 2.950 4.560 ;
        RECT 2.675 4.220 2.935 4.535 ;
        RECT 4.715 4.220 4.975 4.560 ;
        RECT 2.165 3.180 5.485 3.340 ;
        RECT 0.635 2.610 0.895 3.040 ;
        RECT 2.660 2.840 4.990 3.000 ;
        RECT 6.245 2.880 6.505 3.380 ;
        RECT 2.660 2.790 2.950 2.840 ;
        RECT 4.700 2.790 4.990 2.840 ;
        RECT 6.270 2.815 6.480 2.880 ;
        RECT 6.645 2.610 6.935 2.660 ;
        RECT 0.635 2.450 6.935 2.610 ;
        RECT 0.355 1.970 1.690 2.270 ;
        RECT 1.885 1.970 2.200 2.270 ;
        RECT 2.390 1.970 3.220 2.450 ;
        RECT 4.435 1.970 5.255 2.450 ;
        RECT 5.455 1.970 6.790 2.270 ;
        RECT 0.355 1.380 1.690 1.680 ;
        RECT 1.885 1.675 6.280 1.680 ;
        RECT 1.870 1.385 6.280 1.675 ;
        RECT 1.885 1.380 6.280 1.385 ;
        RECT 6.475 1.675 6.790 1.680 ;
        RECT 6.475 1.385 6.895 1.675 ;
        RECT 6.475 1.380 6.790 1.385 ;
        RECT 0.125 0.690 0.385 1.200 ;
        RECT 1.145 1.145 1.405 1.200 ;
        RECT 1.040 0.855 1.405 1.145 ;
        RECT 2.660 1.040 7.015 1.200 ;
        RECT 2.660 0.990 2.950 1.040 ;
        RECT 4.700 0.990 4.990 1.040 ;
        RECT 1.145 0.700 1.405 0.855 ;
        RECT 2.165 0.690 2.425 0.860 ;
        RECT 2.675 0.700 2.935 0.990 ;
        RECT 0.125 0.400 0.415 0.690 ;
        RECT 2.165 0.400 2.495 0.690 ;
        RECT 3.185 0.400 3.445 0.860 ;
        RECT 4.205 0.400 4.465 0.860 ;
        RECT 4.715 0.700 4.975 0.990 ;
        RECT 5.225 0.400 5.485 0.860 ;
        RECT 6.245 0.400 6.505 0.860 ;
        RECT 6.755 0.700 7.015 1.040 ;
      LAYER Metal2 ;
        RECT 2.150 6.915 6.520 7.115 ;
        RECT 1.175 4.625 1.375 6.175 ;
        RECT 6.530 6.130 6.730 6.175 ;
        RECT 5.000 5.930 6.730 6.130 ;
        RECT 5.000 5.295 5.200 5.930 ;
        RECT 6.530 5.885 6.730 5.930 ;
        RECT 0.620 2.690 1.245 2.890 ;
        RECT 1.045 0.855 1.245 2.690 ;
        RECT 6.275 1.675 6.475 3.105 ;
        RECT 0.210 0.645 0.410 0.690 ;
        RECT 1.875 0.645 2.075 1.675 ;
        RECT 6.020 1.385 6.475 1.675 ;
        RECT 6.690 1.385 6.890 2.700 ;
        RECT 0.210 0.445 2.075 0.645 ;
        RECT 2.290 0.645 2.490 0.690 ;
        RECT 2.290 0.445 6.520 0.645 ;
        RECT 0.210 0.400 0.410 0.445 ;
        RECT 2.290 0.400 2.490 0.445 ;
  END
END otr_ebufn_8
END LIBRARY

