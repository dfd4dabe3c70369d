# Sites of the otter-fold cells beside the kit's CoreSite, written by layout/sites.tcl from layout/template.tcl
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE otr_DoubleSite
    CLASS       CORE ;
    SYMMETRY    Y ;
    SIZE        0.48 BY 7.56 ;
END otr_DoubleSite

END LIBRARY
