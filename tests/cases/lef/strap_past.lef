MACRO strap_past
  CLASS CORE ;
  SITE otr_DoubleSite ;
  SIZE 2.40 BY 7.56 ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.00 3.00 1.20 4.50 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 3.56 2.40 4.00 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 0.50 3.00 0.70 4.50 ;
      LAYER Metal2 ;
        RECT 0.50 3.00 0.70 3.43 ;
  END
END strap_past
