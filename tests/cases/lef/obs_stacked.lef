MACRO obs_stacked
  CLASS CORE ;
  SIZE 2.40 BY 3.78 ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.00 1.00 1.20 1.50 ;
    END
  END Z
  OBS
      LAYER Metal1 ;
        RECT 0.50 0.80 0.70 1.40 ;
        RECT 0.50 1.40 0.70 2.60 ;
      LAYER Metal2 ;
        RECT 0.50 0.80 2.00 1.00 ;
  END
END obs_stacked
