# LEF of otr_einvn_4, written by Magic through layout/build.tcl from its fold file and cells/otr_einvn_4/otr_einvn_4.tcl
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO otr_einvn_4
  CLASS CORE ;
  FOREIGN otr_einvn_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.818000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.655 2.640 1.915 2.980 ;
        RECT 3.695 2.640 3.955 2.980 ;
        RECT 5.735 2.640 5.995 2.980 ;
        RECT 1.655 2.480 6.620 2.640 ;
        RECT 6.460 1.200 6.620 2.480 ;
        RECT 1.655 1.040 6.620 1.200 ;
        RECT 1.655 0.700 1.915 1.040 ;
        RECT 3.695 0.700 3.955 1.040 ;
        RECT 5.735 0.700 5.995 1.040 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.170000 ;
    PORT
      LAYER Metal2 ;
        RECT 1.685 1.630 1.885 2.205 ;
        RECT 3.725 1.630 3.925 2.205 ;
        RECT 5.765 1.630 5.965 2.205 ;
        RECT 1.685 1.430 5.965 1.630 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.795600 ;
    PORT
      LAYER Metal2 ;
        RECT 0.665 2.415 4.945 2.615 ;
        RECT 0.665 1.915 0.865 2.415 ;
        RECT 2.705 1.915 2.905 2.415 ;
        RECT 4.745 1.915 4.945 2.415 ;
    END
  END TE_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
        RECT 0.635 2.480 0.895 3.560 ;
        RECT 2.675 2.820 2.935 3.560 ;
        RECT 4.715 2.820 4.975 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 0.220 0.895 1.200 ;
        RECT 2.675 0.220 2.935 0.860 ;
        RECT 4.715 0.220 4.975 0.860 ;
        RECT 0.000 -0.220 6.720 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.125 2.875 0.385 2.980 ;
        RECT 0.125 2.585 0.415 2.875 ;
        RECT 1.145 2.820 1.405 3.380 ;
        RECT 2.165 2.820 2.425 3.380 ;
        RECT 3.185 2.820 3.445 3.380 ;
        RECT 4.205 2.820 4.465 3.380 ;
        RECT 5.225 2.820 5.485 3.380 ;
        RECT 6.245 2.820 6.505 3.380 ;
        RECT 0.125 2.480 0.385 2.585 ;
        RECT 0.355 1.910 1.180 2.210 ;
        RECT 1.375 1.910 2.200 2.210 ;
        RECT 2.390 1.910 3.220 2.210 ;
        RECT 3.410 1.910 4.240 2.210 ;
        RECT 4.435 1.910 5.255 2.210 ;
        RECT 5.455 1.910 6.280 2.210 ;
        RECT 0.125 1.380 5.255 1.680 ;
        RECT 0.125 0.700 0.385 1.380 ;
        RECT 1.145 0.400 1.405 0.860 ;
        RECT 2.165 0.400 2.425 0.860 ;
        RECT 3.185 0.400 3.445 0.860 ;
        RECT 4.205 0.400 4.465 0.860 ;
        RECT 5.225 0.400 5.485 0.860 ;
      LAYER Metal2 ;
        RECT 6.275 3.335 6.475 3.380 ;
        RECT 1.130 3.135 6.475 3.335 ;
        RECT 6.275 3.090 6.475 3.135 ;
        RECT 0.210 1.385 0.410 2.875 ;
        RECT 1.130 0.445 5.500 0.645 ;
  END
END otr_einvn_4
END LIBRARY

