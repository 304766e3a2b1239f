# cxpair from driver-sky130.toml, written by annulet views; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cxpair
  CLASS BLOCK ;
  FOREIGN cxpair ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.190 BY 4.645 ;
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 2.485 2.160 4.415 ;
    END
  END inp
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 10.030 2.485 12.190 4.415 ;
    END
  END inn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.575 0.000 7.955 4.645 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.235 0.000 4.615 4.645 ;
    END
  END outn
  OBS
    LAYER met3 ;
      RECT 6.585 0.680 7.930 1.060 ;
      POLYGON 2.005 0.000 2.005 2.260 0.000 2.260 0.000 4.645 2.385 4.645 2.385 0.380 5.605 0.380 5.605 0.000 ;
      POLYGON 5.905 0.000 5.905 0.680 4.260 0.680 4.260 1.060 6.285 1.060 6.285 0.380 7.365 0.380 7.365 0.000 ;
      POLYGON 9.025 0.000 9.025 0.380 9.805 0.380 9.805 4.645 12.190 4.645 12.190 2.260 10.185 2.260 10.185 0.000 ;
    LAYER met4 ;
      RECT 6.585 0.000 9.805 0.380 ;
      POLYGON 4.825 0.000 4.825 0.380 5.905 0.380 5.905 1.060 7.365 1.060 7.365 0.680 6.285 0.680 6.285 0.000 ;
  END
END cxpair

END LIBRARY
