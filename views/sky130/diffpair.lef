# diffpair from driver-sky130.toml, written by annulet views; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair
  CLASS BLOCK ;
  FOREIGN diffpair ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.750 BY 9.670 ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.385 1.060 5.285 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.690 4.385 7.750 5.285 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.095 0.805 5.995 9.670 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.755 0.805 2.655 9.670 ;
    END
  END outn
  PIN tail
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.425 0.000 4.325 8.865 ;
    END
  END tail
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 7.625 0.415 ;
        RECT 0.125 0.415 0.415 9.255 ;
        RECT 0.125 9.255 7.625 9.545 ;
        RECT 7.335 0.415 7.625 9.255 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 7.625 0.415 ;
      RECT 0.125 0.415 0.415 9.255 ;
      RECT 0.125 9.255 7.625 9.545 ;
      RECT 0.815 0.415 0.985 1.255 ;
      RECT 0.815 1.610 0.985 8.060 ;
      RECT 0.815 8.415 0.985 9.255 ;
      RECT 1.500 0.880 6.250 1.050 ;
      RECT 1.500 1.310 6.250 1.480 ;
      RECT 1.500 1.740 6.250 1.910 ;
      RECT 1.500 2.170 6.250 2.340 ;
      RECT 1.500 2.600 6.250 2.770 ;
      RECT 1.500 3.030 6.250 3.200 ;
      RECT 1.500 3.460 6.250 3.630 ;
      RECT 1.500 3.890 6.250 4.060 ;
      RECT 1.500 4.320 6.250 4.490 ;
      RECT 1.500 4.750 6.250 4.920 ;
      RECT 1.500 5.180 6.250 5.350 ;
      RECT 1.500 5.610 6.250 5.780 ;
      RECT 1.500 6.040 6.250 6.210 ;
      RECT 1.500 6.470 6.250 6.640 ;
      RECT 1.500 6.900 6.250 7.070 ;
      RECT 1.500 7.330 6.250 7.500 ;
      RECT 1.500 7.760 6.250 7.930 ;
      RECT 1.500 8.190 6.250 8.360 ;
      RECT 1.500 8.620 6.250 8.790 ;
      RECT 6.765 0.415 6.935 1.255 ;
      RECT 6.765 1.610 6.935 8.060 ;
      RECT 6.765 8.415 6.935 9.255 ;
      RECT 7.335 0.415 7.625 9.255 ;
    LAYER met1 ;
      RECT 1.500 0.835 6.250 1.095 ;
      RECT 1.500 1.265 6.250 1.525 ;
      RECT 1.500 1.695 6.250 1.955 ;
      RECT 1.500 2.125 6.250 2.385 ;
      RECT 1.500 2.555 6.250 2.815 ;
      RECT 1.500 2.985 6.250 3.245 ;
      RECT 1.500 3.415 6.250 3.675 ;
      RECT 1.500 3.845 6.250 4.105 ;
      RECT 1.500 4.275 6.250 4.535 ;
      RECT 1.500 4.705 6.250 4.965 ;
      RECT 1.500 5.135 6.250 5.395 ;
      RECT 1.500 5.565 6.250 5.825 ;
      RECT 1.500 5.995 6.250 6.255 ;
      RECT 1.500 6.425 6.250 6.685 ;
      RECT 1.500 6.855 6.250 7.115 ;
      RECT 1.500 7.285 6.250 7.545 ;
      RECT 1.500 7.715 6.250 7.975 ;
      RECT 1.500 8.145 6.250 8.405 ;
      RECT 1.500 8.575 6.250 8.835 ;
      POLYGON 0.785 1.630 0.785 4.355 0.770 4.355 0.770 5.315 0.785 5.315 0.785 8.040 1.015 8.040 1.015 5.315 1.030 5.315 1.030 4.355 1.015 4.355 1.015 1.630 ;
      POLYGON 6.735 1.630 6.735 4.355 6.720 4.355 6.720 5.315 6.735 5.315 6.735 8.040 6.965 8.040 6.965 5.315 6.980 5.315 6.980 4.355 6.965 4.355 6.965 1.630 ;
  END
END diffpair

END LIBRARY
