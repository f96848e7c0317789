# Pin A is two li1 pieces joined by a met1 strap, which is OBS and lies over the only crossing of each
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO agcell7__fa_own_strap
  CLASS CORE ;
  FOREIGN agcell7__fa_own_strap ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.38 ;
  SYMMETRY X Y ;
  SITE agcell7_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.315 0.935 ;
        RECT 1.065 0.765 1.235 0.935 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 1.38 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 2.14 1.38 2.62 ;
    END
  END VPWR
  OBS
    LAYER met1 ;
      RECT 0.115 0.72 1.265 0.98 ;
  END
END agcell7__fa_own_strap
END LIBRARY
