MACRO broken
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.35 1.91 ;
    END
  END A
END broken
