MACRO open
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 1.91 0.67 2.21 ;
      LAYER Metal2 ;
        RECT 0.41 1.43 1.27 2.16 ;
    END
  END A
  OBS
      LAYER Metal2 ;
        RECT 0.41 0.44 1.27 0.64 ;
  END
END open
