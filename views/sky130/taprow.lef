# taprow from driver-sky130.toml, written by annulet views; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO taprow
  CLASS BLOCK ;
  FOREIGN taprow ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.250 BY 0.540 ;
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 10.125 0.415 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 10.125 0.415 ;
  END
END taprow

END LIBRARY
