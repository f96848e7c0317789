# Pin A holds one crossing, at (0.23, 0.85); met1 lies 0.14 right of an upright 0.23 x 0.29 landing
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO agcell7__inv_old_landing
  CLASS CORE ;
  FOREIGN agcell7__inv_old_landing ;
  ORIGIN 0 0 ;
  SIZE 0.92 BY 2.38 ;
  SYMMETRY X Y ;
  SITE agcell7_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.315 0.935 ;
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
      RECT 0.485 0.765 0.655 0.935 ;
  END
END agcell7__inv_old_landing
END LIBRARY
