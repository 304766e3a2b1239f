# cxpair from driver-sky130.toml, written by annulet views; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cxpair
  CLASS BLOCK ;
  FOREIGN cxpair ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.120 BY 4.610 ;
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 2.670 1.940 4.200 ;
    END
  END inp
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 10.180 2.670 12.120 4.200 ;
    END
  END inn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.540 0.000 7.920 4.610 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.200 0.000 4.580 4.610 ;
    END
  END outn
  OBS
    LAYER met3 ;
      RECT 6.550 0.680 7.895 1.060 ;
      POLYGON 1.970 0.000 1.970 2.260 0.000 2.260 0.000 4.610 2.350 4.610 2.350 0.380 5.570 0.380 5.570 0.000 ;
      POLYGON 5.870 0.000 5.870 0.680 4.225 0.680 4.225 1.060 6.250 1.060 6.250 0.380 7.330 0.380 7.330 0.000 ;
      POLYGON 8.990 0.000 8.990 0.380 9.770 0.380 9.770 4.610 12.120 4.610 12.120 2.260 10.150 2.260 10.150 0.000 ;
    LAYER met4 ;
      RECT 6.550 0.000 9.770 0.380 ;
      POLYGON 4.790 0.000 4.790 0.380 5.870 0.380 5.870 1.060 7.330 1.060 7.330 0.680 6.250 0.680 6.250 0.000 ;
  END
END cxpair

END LIBRARY
