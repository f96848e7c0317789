# met1 centred on track 4 blocks it and leaves tracks 2 and 6 free
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO agcell7__inv_track_4
  CLASS CORE ;
  FOREIGN agcell7__inv_track_4 ;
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
      RECT 0.17 1.06 0.75 1.32 ;
  END
END agcell7__inv_track_4
END LIBRARY
