# Pin A is one li1 bar in two rectangles with a crossing each; met1 covers the left crossing
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO agcell7__inv_two_crossings
  CLASS CORE ;
  FOREIGN agcell7__inv_two_crossings ;
  ORIGIN 0 0 ;
  SIZE 0.92 BY 2.38 ;
  SYMMETRY X Y ;
  SITE agcell7_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.46 0.935 ;
        RECT 0.46 0.765 0.775 0.935 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 0.92 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 2.14 0.92 2.62 ;
    END
  END VPWR
  OBS
    LAYER met1 ;
      RECT 0.145 0.765 0.315 0.935 ;
  END
END agcell7__inv_two_crossings
END LIBRARY
