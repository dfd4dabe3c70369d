MACRO covered
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 1.91 0.67 2.21 ;
        RECT 1.01 1.38 1.33 1.68 ;
    END
  END A
  OBS
      LAYER Metal2 ;
        RECT 0.41 1.43 1.27 2.16 ;
  END
END covered
