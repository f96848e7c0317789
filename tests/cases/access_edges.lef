# met1 on tracks 3 and 5 lies 0.07 from the left and the right edge
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO agcell7__fa_met1_at_edges
  CLASS CORE ;
  FOREIGN agcell7__fa_met1_at_edges ;
  ORIGIN 0 0 ;
  SIZE 0.92 BY 2.38 ;
  SYMMETRY X Y ;
  SITE agcell7_site ;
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
      RECT 0.07 0.72 0.39 0.98 ;
      RECT 0.53 1.4 0.85 1.66 ;
  END
END agcell7__fa_met1_at_edges
END LIBRARY
