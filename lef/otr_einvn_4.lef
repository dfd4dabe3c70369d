# LEF of otr_einvn_4, written by Magic through layout/build.tcl from its fold file and cells/otr_einvn_4/otr_einvn_4.tcl
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO otr_einvn_4
  CLASS CORE ;
  FOREIGN otr_einvn_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.818000 ;
    PORT
      LAYER Metal2 ;
        RECT 6.530 0.975 6.730 2.675 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.053000 ;
    PORT
      LAYER Metal2 ;
        RECT 1.430 1.630 1.630 2.205 ;
        RECT 3.215 1.630 3.415 2.205 ;
        RECT 5.255 1.630 5.455 2.205 ;
        RECT 1.430 1.430 5.455 1.630 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.842400 ;
    PORT
      LAYER Metal2 ;
        RECT 0.665 2.415 6.220 2.615 ;
        RECT 0.665 1.915 0.865 2.415 ;
        RECT 2.195 1.915 2.395 2.415 ;
        RECT 4.235 1.915 4.435 2.415 ;
        RECT 6.020 1.915 6.220 2.415 ;
    END
  END TE_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.200 4.000 ;
        RECT 0.635 2.920 0.895 3.560 ;
        RECT 1.145 2.820 1.405 3.560 ;
        RECT 3.185 2.820 3.445 3.560 ;
        RECT 5.225 2.820 5.485 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 0.220 0.895 1.200 ;
        RECT 1.145 0.220 1.405 0.860 ;
        RECT 3.185 0.220 3.445 0.860 ;
        RECT 5.225 0.220 5.485 0.860 ;
        RECT 0.000 -0.220 7.200 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.125 3.145 0.385 3.380 ;
        RECT 0.125 2.920 0.415 3.145 ;
        RECT 0.205 2.855 0.415 2.920 ;
        RECT 1.655 2.820 1.915 3.380 ;
        RECT 2.165 2.640 2.425 2.980 ;
        RECT 2.675 2.820 2.935 3.380 ;
        RECT 3.695 2.820 3.955 3.380 ;
        RECT 4.205 2.640 4.465 2.980 ;
        RECT 4.715 2.820 4.975 3.380 ;
        RECT 5.735 2.820 5.995 3.380 ;
        RECT 6.245 2.640 6.505 2.980 ;
        RECT 6.755 2.820 7.015 3.380 ;
        RECT 2.165 2.480 6.775 2.640 ;
        RECT 6.485 2.425 6.775 2.480 ;
        RECT 0.355 1.910 1.180 2.210 ;
        RECT 1.375 1.910 1.690 2.210 ;
        RECT 1.885 1.910 2.710 2.210 ;
        RECT 2.905 1.910 3.730 2.210 ;
        RECT 3.925 1.910 4.745 2.210 ;
        RECT 4.945 1.910 5.770 2.210 ;
        RECT 5.965 1.910 6.790 2.210 ;
        RECT 0.125 1.380 6.280 1.680 ;
        RECT 0.125 0.700 0.385 1.380 ;
        RECT 6.485 1.200 6.775 1.225 ;
        RECT 2.165 1.040 6.775 1.200 ;
        RECT 1.655 0.400 1.915 0.860 ;
        RECT 2.165 0.700 2.425 1.040 ;
        RECT 2.675 0.400 2.935 0.860 ;
        RECT 3.695 0.400 3.955 0.860 ;
        RECT 4.205 0.700 4.465 1.040 ;
        RECT 6.245 1.015 6.775 1.040 ;
        RECT 4.715 0.400 4.975 0.860 ;
        RECT 5.735 0.400 5.995 0.860 ;
        RECT 6.245 0.700 6.505 1.015 ;
      LAYER Metal2 ;
        RECT 6.785 3.335 6.985 3.380 ;
        RECT 0.210 1.385 0.410 3.145 ;
        RECT 1.640 3.135 6.985 3.335 ;
        RECT 6.785 3.090 6.985 3.135 ;
        RECT 1.640 0.445 6.010 0.645 ;
  END
END otr_einvn_4
END LIBRARY

