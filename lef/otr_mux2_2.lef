# LEF of otr_mux2_2, written by Magic through layout/build.tcl from its fold file and cells/otr_mux2_2/otr_mux2_2.tcl
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO otr_mux2_2
  CLASS CORE ;
  FOREIGN otr_mux2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.914400 ;
    PORT
      LAYER Metal1 ;
        RECT 3.185 2.640 3.445 2.980 ;
        RECT 4.205 2.640 4.465 2.990 ;
        RECT 3.185 2.480 4.465 2.640 ;
        RECT 4.000 1.280 4.160 2.480 ;
        RECT 3.185 1.120 4.465 1.280 ;
        RECT 3.185 0.780 3.445 1.120 ;
        RECT 4.205 0.780 4.465 1.120 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187200 ;
    PORT
      LAYER Metal2 ;
        RECT 1.430 0.855 1.630 1.750 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187200 ;
    PORT
      LAYER Metal2 ;
        RECT 1.940 0.855 2.140 1.750 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.374400 ;
    PORT
      LAYER Metal2 ;
        RECT 0.875 1.960 2.650 2.160 ;
        RECT 2.450 1.205 2.650 1.960 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.280 4.000 ;
        RECT 0.635 2.820 0.895 3.560 ;
        RECT 2.675 2.820 2.935 3.560 ;
        RECT 3.695 2.820 3.955 3.560 ;
        RECT 4.715 2.830 4.975 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 0.220 0.895 0.940 ;
        RECT 2.675 0.220 2.935 0.940 ;
        RECT 3.695 0.220 3.955 0.940 ;
        RECT 4.715 0.220 4.975 0.940 ;
        RECT 0.000 -0.220 5.280 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.125 2.875 0.385 2.980 ;
        RECT 0.125 2.640 0.415 2.875 ;
        RECT 1.145 2.820 1.405 3.380 ;
        RECT 1.655 2.820 1.915 3.380 ;
        RECT 2.165 2.820 2.425 3.380 ;
        RECT 0.125 2.480 2.630 2.640 ;
        RECT 2.470 2.210 2.630 2.480 ;
        RECT 0.355 1.910 1.180 2.210 ;
        RECT 2.390 1.910 2.710 2.210 ;
        RECT 2.905 1.910 3.730 2.210 ;
        RECT 4.435 1.910 4.745 2.210 ;
        RECT 0.125 1.200 1.180 1.500 ;
        RECT 1.375 1.200 1.690 1.500 ;
        RECT 1.885 1.200 2.200 1.500 ;
        RECT 2.390 1.200 2.710 1.500 ;
        RECT 0.125 0.780 0.385 1.200 ;
        RECT 1.145 0.400 1.405 0.940 ;
        RECT 1.655 0.400 1.915 0.940 ;
        RECT 2.165 0.400 2.425 0.940 ;
      LAYER Metal2 ;
        RECT 1.640 3.135 4.690 3.335 ;
        RECT 0.210 1.205 0.410 2.875 ;
        RECT 3.470 1.915 3.670 3.135 ;
        RECT 4.490 0.645 4.690 3.135 ;
        RECT 1.640 0.445 4.690 0.645 ;
  END
END otr_mux2_2
END LIBRARY

