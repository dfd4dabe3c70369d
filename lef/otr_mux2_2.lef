# LEF of otr_mux2_2, written by Magic through layout/build.tcl from its fold file and cells/otr_mux2_2/otr_mux2_2.tcl
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO otr_mux2_2
  CLASS CORE ;
  FOREIGN otr_mux2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.914400 ;
    PORT
      LAYER Metal2 ;
        RECT 0.210 0.885 0.410 2.645 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.210600 ;
    PORT
      LAYER Metal2 ;
        RECT 3.975 0.855 4.185 1.570 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.210600 ;
    PORT
      LAYER Metal2 ;
        RECT 4.485 0.855 4.695 1.570 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.397800 ;
    PORT
      LAYER Metal2 ;
        RECT 2.405 1.780 5.200 1.980 ;
        RECT 5.000 1.205 5.200 1.780 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.760 4.000 ;
        RECT 0.125 2.830 0.385 3.560 ;
        RECT 1.145 2.820 1.405 3.560 ;
        RECT 2.165 2.820 2.425 3.560 ;
        RECT 3.185 2.560 3.445 3.560 ;
        RECT 5.225 2.560 5.485 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.145 0.220 1.405 0.940 ;
        RECT 2.165 0.220 2.425 0.940 ;
        RECT 3.235 0.220 3.395 0.990 ;
        RECT 5.225 0.220 5.485 0.940 ;
        RECT 0.000 -0.220 5.760 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.205 2.640 0.415 2.645 ;
        RECT 0.635 2.640 0.895 2.990 ;
        RECT 1.655 2.640 1.915 2.980 ;
        RECT 0.125 2.480 1.915 2.640 ;
        RECT 0.205 2.355 0.415 2.480 ;
        RECT 2.675 2.380 2.935 2.980 ;
        RECT 3.695 2.560 3.955 3.060 ;
        RECT 4.205 2.560 4.465 3.380 ;
        RECT 4.715 2.560 4.975 3.060 ;
        RECT 2.675 2.220 5.180 2.380 ;
        RECT 0.355 1.730 2.200 2.030 ;
        RECT 2.390 1.730 2.710 2.030 ;
        RECT 2.890 1.500 3.050 2.220 ;
        RECT 5.020 2.030 5.180 2.220 ;
        RECT 3.410 1.730 3.730 2.030 ;
        RECT 4.945 1.730 5.255 2.030 ;
        RECT 0.125 1.120 1.915 1.280 ;
        RECT 0.205 0.885 0.415 1.120 ;
        RECT 0.635 0.780 0.895 1.120 ;
        RECT 1.655 0.780 1.915 1.120 ;
        RECT 2.890 1.200 3.730 1.500 ;
        RECT 3.925 1.200 4.240 1.500 ;
        RECT 4.435 1.200 4.745 1.500 ;
        RECT 4.945 1.200 5.255 1.500 ;
        RECT 2.890 0.940 3.050 1.200 ;
        RECT 2.675 0.780 3.050 0.940 ;
        RECT 3.695 0.400 3.955 0.940 ;
        RECT 4.205 0.400 4.465 0.940 ;
        RECT 4.715 0.400 4.975 0.940 ;
      LAYER Metal2 ;
        RECT 0.920 3.135 4.480 3.335 ;
        RECT 0.920 0.645 1.120 3.135 ;
        RECT 0.920 0.445 4.480 0.645 ;
  END
END otr_mux2_2
END LIBRARY

