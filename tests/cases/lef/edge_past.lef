MACRO edge_past
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.56 1.20 0.88 1.50 ;
    END
  END A
  OBS
      LAYER Metal2 ;
        RECT 0.21 2.00 0.41 3.00 ;
        RECT 1.00 0.50 1.235 0.70 ;
  END
END edge_past
