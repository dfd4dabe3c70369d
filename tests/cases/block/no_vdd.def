VERSION 5.8 ;
DESIGN strap_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 100000 100000 ) ;
COMPONENTS 2 ;
    - drive_rx0 otr_ebufn_8 + FIXED ( 67680 22680 ) N ;
    - fill_0 sg13g2_fill_1 + PLACED ( 20160 22680 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
    - VDDX ( * VDDX ) + USE POWER
      + ROUTED TopMetal2 2200 + SHAPE STRIPE ( 3660 74080 ) ( 96180 74080 )
      NEW TopMetal1 2200 + SHAPE STRIPE ( 71560 6180 ) ( 71560 95880 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 3660 26460 ) ( 96180 26460 ) ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 50000 6180 ) ( 50000 95880 ) ;
END SPECIALNETS
END DESIGN
