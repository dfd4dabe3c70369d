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
    ANTENNADIFFAREA 1.036800 ;
    PORT
      LAYER Metal2 ;
        RECT 0.210 0.885 0.410 2.875 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.210600 ;
    PORT
      LAYER Metal2 ;
        RECT 3.465 0.855 3.675 1.570 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.210600 ;
    PORT
      LAYER Metal2 ;
        RECT 3.975 0.855 4.185 1.570 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.397800 ;
    PORT
      LAYER Metal2 ;
        RECT 1.895 1.780 4.690 1.980 ;
        RECT 4.490 1.205 4.690 1.780 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.280 4.000 ;
        RECT 0.635 2.820 0.895 3.560 ;
        RECT 1.655 2.820 1.915 3.560 ;
        RECT 2.675 2.560 2.935 3.560 ;
        RECT 4.715 2.560 4.975 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 0.220 0.895 0.940 ;
        RECT 1.655 0.220 1.915 0.940 ;
        RECT 2.725 0.220 2.885 0.990 ;
        RECT 4.715 0.220 4.975 0.940 ;
        RECT 0.000 -0.220 5.280 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.125 2.875 0.385 2.980 ;
        RECT 0.125 2.640 0.415 2.875 ;
        RECT 1.145 2.640 1.405 2.980 ;
        RECT 0.125 2.480 1.405 2.640 ;
        RECT 2.165 2.380 2.425 2.980 ;
        RECT 3.185 2.560 3.445 3.060 ;
        RECT 3.695 2.560 3.955 3.380 ;
        RECT 4.205 2.560 4.465 3.060 ;
        RECT 2.165 2.220 4.670 2.380 ;
        RECT 0.355 1.730 1.690 2.030 ;
        RECT 1.885 1.730 2.200 2.030 ;
        RECT 2.380 1.500 2.540 2.220 ;
        RECT 4.510 2.030 4.670 2.220 ;
        RECT 2.905 1.730 3.220 2.030 ;
        RECT 4.435 1.730 4.745 2.030 ;
        RECT 0.125 1.120 1.405 1.280 ;
        RECT 0.125 0.885 0.415 1.120 ;
        RECT 0.125 0.780 0.385 0.885 ;
        RECT 1.145 0.780 1.405 1.120 ;
        RECT 2.380 1.200 3.220 1.500 ;
        RECT 3.410 1.200 3.730 1.500 ;
        RECT 3.925 1.200 4.240 1.500 ;
        RECT 4.435 1.200 4.745 1.500 ;
        RECT 2.380 0.940 2.540 1.200 ;
        RECT 2.165 0.780 2.540 0.940 ;
        RECT 3.185 0.400 3.445 0.940 ;
        RECT 3.695 0.400 3.955 0.940 ;
        RECT 4.205 0.400 4.465 0.940 ;
      LAYER Metal2 ;
        RECT 0.920 3.135 3.970 3.335 ;
        RECT 0.920 0.645 1.120 3.135 ;
        RECT 0.920 0.445 3.970 0.645 ;
  END
END otr_mux2_2
END LIBRARY

