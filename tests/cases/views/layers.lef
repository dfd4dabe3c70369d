VERSION 5.7 ;
MACRO up
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.20 1.00 0.40 2.00 ;
      LAYER Metal2 ;
        RECT 0.20 1.00 0.40 2.00 ;
    END
  END A
END up
MACRO down
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.20 1.00 0.40 2.00 ;
      LAYER Metal1 ;
        RECT 0.20 1.00 0.40 2.00 ;
    END
  END A
END down
MACRO unknown
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal9 ;
        RECT 0.20 1.00 0.40 2.00 ;
    END
  END A
END unknown
MACRO no_site
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.20 1.00 0.40 2.00 ;
    END
  END A
END no_site
END LIBRARY
