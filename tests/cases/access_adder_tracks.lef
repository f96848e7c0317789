# met1 over tracks 2 to 6 between pins A and SUM, each landing 0.14 from it
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO agcell7__fa_every_track
  CLASS CORE ;
  FOREIGN agcell7__fa_every_track ;
  ORIGIN 0 0 ;
  SIZE 2.3 BY 2.38 ;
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
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.155 0.935 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 2.3 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 2.14 2.3 2.62 ;
    END
  END VPWR
  OBS
    LAYER met1 ;
      RECT 0.5 0.44 1.8 1.94 ;
  END
END agcell7__fa_every_track
END LIBRARY
