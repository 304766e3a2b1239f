# biaspair from driver-sky130.toml, written by annulet views; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO biaspair
  CLASS BLOCK ;
  FOREIGN biaspair ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.570 BY 13.870 ;
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 2.105 11.110 2.105 13.870 2.685 13.870 2.685 11.690 8.745 11.690 8.745 11.110 ;
    END
  END inp
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 8.885 11.110 8.885 11.830 2.825 11.830 2.825 12.410 8.885 12.410 8.885 13.870 9.465 13.870 9.465 11.110 ;
    END
  END inn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.495 0.000 6.075 2.430 ;
    END
  END vcm
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 11.445 0.415 ;
        RECT 0.125 0.415 0.415 13.455 ;
        RECT 0.125 13.455 11.445 13.745 ;
        RECT 11.155 0.415 11.445 13.455 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 11.445 0.415 ;
      RECT 0.125 0.415 0.415 1.030 ;
      RECT 0.125 1.030 2.265 3.190 ;
      RECT 0.125 3.190 0.415 10.680 ;
      RECT 0.125 10.680 2.265 12.840 ;
      RECT 0.125 12.840 0.415 13.455 ;
      RECT 0.125 13.455 11.445 13.745 ;
      RECT 2.825 1.030 3.885 3.190 ;
      RECT 2.825 10.680 3.885 12.840 ;
      RECT 4.445 1.030 5.505 3.190 ;
      RECT 4.445 10.680 5.505 12.840 ;
      RECT 6.065 1.030 7.125 3.190 ;
      RECT 6.065 10.680 7.125 12.840 ;
      RECT 7.685 1.030 8.745 3.190 ;
      RECT 7.685 10.680 8.745 12.840 ;
      RECT 9.305 1.030 11.445 3.190 ;
      RECT 9.305 10.680 11.445 12.840 ;
      RECT 11.155 0.415 11.445 1.030 ;
      RECT 11.155 3.190 11.445 10.680 ;
      RECT 11.155 12.840 11.445 13.455 ;
    LAYER met1 ;
      RECT 2.850 10.715 3.860 12.805 ;
      RECT 4.470 10.715 5.480 12.805 ;
      RECT 6.090 10.715 7.100 12.805 ;
      RECT 7.710 10.715 8.720 12.805 ;
      POLYGON 2.850 1.065 2.850 1.090 2.825 1.090 2.825 3.130 2.850 3.130 2.850 3.155 3.860 3.155 3.860 3.130 4.470 3.130 4.470 3.155 5.480 3.155 5.480 3.130 6.090 3.130 6.090 3.155 7.100 3.155 7.100 3.130 7.710 3.130 7.710 3.155 8.720 3.155 8.720 3.130 8.745 3.130 8.745 1.090 8.720 1.090 8.720 1.065 7.710 1.065 7.710 1.090 7.100 1.090 7.100 1.065 6.090 1.065 6.090 1.090 5.480 1.090 5.480 1.065 4.470 1.065 4.470 1.090 3.860 1.090 3.860 1.065 ;
  END
END biaspair

END LIBRARY
