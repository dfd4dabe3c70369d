MACRO landing_own_small
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.56 1.20 0.88 1.50 ;
      LAYER Metal2 ;
        RECT 0.615 0.855 0.815 1.570 ;
    END
  END A
  OBS
      LAYER Metal2 ;
        RECT 0.10 0.445 1.34 0.645 ;
        RECT 0.10 1.780 1.34 1.980 ;
  END
END landing_own_small
