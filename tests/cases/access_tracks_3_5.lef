# met1 on tracks 3 and 5 lies 0.14 from the wires on tracks 2, 4 and 6
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO agcell7__inv_tracks_3_5
  CLASS CORE ;
  FOREIGN agcell7__inv_tracks_3_5 ;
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
      RECT 0.17 0.72 0.75 0.98 ;
      RECT 0.17 1.4 0.75 1.66 ;
  END
END agcell7__inv_tracks_3_5
END LIBRARY
