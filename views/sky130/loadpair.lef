# loadpair from driver-sky130.toml, written by annulet views; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO loadpair
  CLASS BLOCK ;
  FOREIGN loadpair ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.570 BY 19.220 ;
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 8.885 0.000 8.885 1.460 2.825 1.460 2.825 2.040 8.885 2.040 8.885 2.760 9.465 2.760 9.465 0.000 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 2.105 0.000 2.105 2.760 8.745 2.760 8.745 2.180 2.685 2.180 2.685 0.000 ;
    END
  END outn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 5.495 16.790 6.075 19.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 11.445 0.415 ;
        RECT 0.125 0.415 0.415 18.805 ;
        RECT 0.125 18.805 11.445 19.095 ;
        RECT 11.155 0.415 11.445 18.805 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 11.445 0.415 ;
      RECT 0.125 0.415 0.415 1.030 ;
      RECT 0.125 1.030 2.265 3.190 ;
      RECT 0.125 3.190 0.415 16.030 ;
      RECT 0.125 16.030 2.265 18.190 ;
      RECT 0.125 18.190 0.415 18.805 ;
      RECT 0.125 18.805 11.445 19.095 ;
      RECT 2.825 1.030 3.885 3.190 ;
      RECT 2.825 16.030 3.885 18.190 ;
      RECT 4.445 1.030 5.505 3.190 ;
      RECT 4.445 16.030 5.505 18.190 ;
      RECT 6.065 1.030 7.125 3.190 ;
      RECT 6.065 16.030 7.125 18.190 ;
      RECT 7.685 1.030 8.745 3.190 ;
      RECT 7.685 16.030 8.745 18.190 ;
      RECT 9.305 1.030 11.445 3.190 ;
      RECT 9.305 16.030 11.445 18.190 ;
      RECT 11.155 0.415 11.445 1.030 ;
      RECT 11.155 3.190 11.445 16.030 ;
      RECT 11.155 18.190 11.445 18.805 ;
    LAYER met1 ;
      RECT 2.850 1.065 3.860 3.155 ;
      RECT 4.470 1.065 5.480 3.155 ;
      RECT 6.090 1.065 7.100 3.155 ;
      RECT 7.710 1.065 8.720 3.155 ;
      POLYGON 2.850 16.065 2.850 16.090 2.825 16.090 2.825 18.130 2.850 18.130 2.850 18.155 3.860 18.155 3.860 18.130 4.470 18.130 4.470 18.155 5.480 18.155 5.480 18.130 6.090 18.130 6.090 18.155 7.100 18.155 7.100 18.130 7.710 18.130 7.710 18.155 8.720 18.155 8.720 18.130 8.745 18.130 8.745 16.090 8.720 16.090 8.720 16.065 7.710 16.065 7.710 16.090 7.100 16.090 7.100 16.065 6.090 16.065 6.090 16.090 5.480 16.090 5.480 16.065 4.470 16.065 4.470 16.090 3.860 16.090 3.860 16.065 ;
  END
END loadpair

END LIBRARY
