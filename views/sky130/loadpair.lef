# loadpair from driver-sky130.toml, written by annulet views; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO loadpair
  CLASS BLOCK ;
  FOREIGN loadpair ;
  ORIGIN 0.000 0.000 ;
  SIZE 18.050 BY 33.425 ;
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 15.365 0.000 15.365 1.460 2.825 1.460 2.825 2.040 15.365 2.040 15.365 2.760 15.945 2.760 15.945 0.000 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 2.105 0.000 2.105 2.760 15.225 2.760 15.225 2.180 2.685 2.180 2.685 0.000 ;
    END
  END outn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 8.735 30.995 9.315 33.425 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 17.925 0.415 ;
        RECT 0.125 0.415 0.415 33.010 ;
        RECT 0.125 33.010 17.925 33.300 ;
        RECT 17.635 0.415 17.925 33.010 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 17.925 0.415 ;
      RECT 0.125 0.415 0.415 1.030 ;
      RECT 0.125 1.030 2.265 3.190 ;
      RECT 0.125 3.190 0.415 30.235 ;
      RECT 0.125 30.235 2.265 32.395 ;
      RECT 0.125 32.395 0.415 33.010 ;
      RECT 0.125 33.010 17.925 33.300 ;
      RECT 2.825 1.030 3.885 3.190 ;
      RECT 2.825 30.235 3.885 32.395 ;
      RECT 4.445 1.030 5.505 3.190 ;
      RECT 4.445 30.235 5.505 32.395 ;
      RECT 6.065 1.030 7.125 3.190 ;
      RECT 6.065 30.235 7.125 32.395 ;
      RECT 7.685 1.030 8.745 3.190 ;
      RECT 7.685 30.235 8.745 32.395 ;
      RECT 9.305 1.030 10.365 3.190 ;
      RECT 9.305 30.235 10.365 32.395 ;
      RECT 10.925 1.030 11.985 3.190 ;
      RECT 10.925 30.235 11.985 32.395 ;
      RECT 12.545 1.030 13.605 3.190 ;
      RECT 12.545 30.235 13.605 32.395 ;
      RECT 14.165 1.030 15.225 3.190 ;
      RECT 14.165 30.235 15.225 32.395 ;
      RECT 15.785 1.030 17.925 3.190 ;
      RECT 15.785 30.235 17.925 32.395 ;
      RECT 17.635 0.415 17.925 1.030 ;
      RECT 17.635 3.190 17.925 30.235 ;
      RECT 17.635 32.395 17.925 33.010 ;
    LAYER met1 ;
      RECT 2.850 1.065 3.860 3.155 ;
      RECT 4.470 1.065 5.480 3.155 ;
      RECT 6.090 1.065 7.100 3.155 ;
      RECT 7.710 1.065 8.720 3.155 ;
      RECT 9.330 1.065 10.340 3.155 ;
      RECT 10.950 1.065 11.960 3.155 ;
      RECT 12.570 1.065 13.580 3.155 ;
      RECT 14.190 1.065 15.200 3.155 ;
      POLYGON 2.850 30.270 2.850 30.295 2.825 30.295 2.825 32.335 2.850 32.335 2.850 32.360 3.860 32.360 3.860 32.335 4.470 32.335 4.470 32.360 5.480 32.360 5.480 32.335 6.090 32.335 6.090 32.360 7.100 32.360 7.100 32.335 7.710 32.335 7.710 32.360 8.720 32.360 8.720 32.335 9.330 32.335 9.330 32.360 10.340 32.360 10.340 32.335 10.950 32.335 10.950 32.360 11.960 32.360 11.960 32.335 12.570 32.335 12.570 32.360 13.580 32.360 13.580 32.335 14.190 32.335 14.190 32.360 15.200 32.360 15.200 32.335 15.225 32.335 15.225 30.295 15.200 30.295 15.200 30.270 14.190 30.270 14.190 30.295 13.580 30.295 13.580 30.270 12.570 30.270 12.570 30.295 11.960 30.295 11.960 30.270 10.950 30.270 10.950 30.295 10.340 30.295 10.340 30.270 9.330 30.270 9.330 30.295 8.720 30.295 8.720 30.270 7.710 30.270 7.710 30.295 7.100 30.295 7.100 30.270 6.090 30.270 6.090 30.295 5.480 30.295 5.480 30.270 4.470 30.270 4.470 30.295 3.860 30.295 3.860 30.270 ;
  END
END loadpair

END LIBRARY
