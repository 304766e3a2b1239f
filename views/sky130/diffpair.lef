# diffpair from driver-sky130.toml, written by annulet views; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair
  CLASS BLOCK ;
  FOREIGN diffpair ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.750 BY 10.210 ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.655 1.060 5.555 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.690 4.655 7.750 5.555 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.095 0.805 5.995 10.210 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.755 0.805 2.655 10.210 ;
    END
  END outn
  PIN tail
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.425 0.000 4.325 9.405 ;
    END
  END tail
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 7.625 0.415 ;
        RECT 0.125 0.415 0.415 9.795 ;
        RECT 0.125 9.795 7.625 10.085 ;
        RECT 7.335 0.415 7.625 9.795 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 7.625 0.415 ;
      RECT 0.125 0.415 0.415 9.795 ;
      RECT 0.125 9.795 7.625 10.085 ;
      RECT 0.815 0.415 0.985 1.285 ;
      RECT 0.815 1.710 0.985 8.500 ;
      RECT 0.815 8.925 0.985 9.795 ;
      RECT 1.500 0.880 6.250 1.050 ;
      RECT 1.500 1.340 6.250 1.510 ;
      RECT 1.500 1.800 6.250 1.970 ;
      RECT 1.500 2.260 6.250 2.430 ;
      RECT 1.500 2.720 6.250 2.890 ;
      RECT 1.500 3.180 6.250 3.350 ;
      RECT 1.500 3.640 6.250 3.810 ;
      RECT 1.500 4.100 6.250 4.270 ;
      RECT 1.500 4.560 6.250 4.730 ;
      RECT 1.500 5.020 6.250 5.190 ;
      RECT 1.500 5.480 6.250 5.650 ;
      RECT 1.500 5.940 6.250 6.110 ;
      RECT 1.500 6.400 6.250 6.570 ;
      RECT 1.500 6.860 6.250 7.030 ;
      RECT 1.500 7.320 6.250 7.490 ;
      RECT 1.500 7.780 6.250 7.950 ;
      RECT 1.500 8.240 6.250 8.410 ;
      RECT 1.500 8.700 6.250 8.870 ;
      RECT 1.500 9.160 6.250 9.330 ;
      RECT 6.765 0.415 6.935 1.285 ;
      RECT 6.765 1.710 6.935 8.500 ;
      RECT 6.765 8.925 6.935 9.795 ;
      RECT 7.335 0.415 7.625 9.795 ;
    LAYER met1 ;
      RECT 1.500 0.835 6.250 1.095 ;
      RECT 1.500 1.295 6.250 1.555 ;
      RECT 1.500 1.755 6.250 2.015 ;
      RECT 1.500 2.215 6.250 2.475 ;
      RECT 1.500 2.675 6.250 2.935 ;
      RECT 1.500 3.135 6.250 3.395 ;
      RECT 1.500 3.595 6.250 3.855 ;
      RECT 1.500 4.055 6.250 4.315 ;
      RECT 1.500 4.515 6.250 4.775 ;
      RECT 1.500 4.975 6.250 5.235 ;
      RECT 1.500 5.435 6.250 5.695 ;
      RECT 1.500 5.895 6.250 6.155 ;
      RECT 1.500 6.355 6.250 6.615 ;
      RECT 1.500 6.815 6.250 7.075 ;
      RECT 1.500 7.275 6.250 7.535 ;
      RECT 1.500 7.735 6.250 7.995 ;
      RECT 1.500 8.195 6.250 8.455 ;
      RECT 1.500 8.655 6.250 8.915 ;
      RECT 1.500 9.115 6.250 9.375 ;
      POLYGON 0.785 1.720 0.785 4.625 0.770 4.625 0.770 5.585 0.785 5.585 0.785 8.490 1.015 8.490 1.015 5.585 1.030 5.585 1.030 4.625 1.015 4.625 1.015 1.720 ;
      POLYGON 6.735 1.720 6.735 4.625 6.720 4.625 6.720 5.585 6.735 5.585 6.735 8.490 6.965 8.490 6.965 5.585 6.980 5.585 6.980 4.625 6.965 4.625 6.965 1.720 ;
  END
END diffpair

END LIBRARY
