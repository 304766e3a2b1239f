# guardring from driver-sky130.toml, written by annulet views; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guardring
  CLASS BLOCK ;
  FOREIGN guardring ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.830 BY 5.830 ;
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 5.705 0.415 ;
        RECT 0.125 0.415 0.415 5.415 ;
        RECT 0.125 5.415 5.705 5.705 ;
        RECT 5.415 0.415 5.705 5.415 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 5.705 0.415 ;
      RECT 0.125 0.415 0.415 5.415 ;
      RECT 0.125 5.415 5.705 5.705 ;
      RECT 5.415 0.415 5.705 5.415 ;
  END
END guardring

END LIBRARY
