# met1 over tracks 2 and 3 ends 0.14 below the wire on track 4, leaving tracks 4 to 6 free
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO agcell7__inv_tracks_4_to_6
  CLASS CORE ;
  FOREIGN agcell7__inv_tracks_4_to_6 ;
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
      RECT 0.17 0.44 0.34 0.98 ;
  END
END agcell7__inv_tracks_4_to_6
END LIBRARY
