# biaspair from driver-sky130.toml, written by annulet views; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO biaspair
  CLASS BLOCK ;
  FOREIGN biaspair ;
  ORIGIN 0.000 0.000 ;
  SIZE 18.050 BY 86.520 ;
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 2.105 83.760 2.105 86.520 2.685 86.520 2.685 84.340 15.225 84.340 15.225 83.760 ;
    END
  END inp
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 15.365 83.760 15.365 84.480 2.825 84.480 2.825 85.060 15.365 85.060 15.365 86.520 15.945 86.520 15.945 83.760 ;
    END
  END inn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.735 0.000 9.315 2.430 ;
    END
  END vcm
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 17.925 0.415 ;
        RECT 0.125 0.415 0.415 86.105 ;
        RECT 0.125 86.105 17.925 86.395 ;
        RECT 17.635 0.415 17.925 86.105 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 17.925 0.415 ;
      RECT 0.125 0.415 0.415 1.030 ;
      RECT 0.125 1.030 2.265 3.190 ;
      RECT 0.125 3.190 0.415 83.330 ;
      RECT 0.125 83.330 2.265 85.490 ;
      RECT 0.125 85.490 0.415 86.105 ;
      RECT 0.125 86.105 17.925 86.395 ;
      RECT 2.825 1.030 3.885 3.190 ;
      RECT 2.825 83.330 3.885 85.490 ;
      RECT 4.445 1.030 5.505 3.190 ;
      RECT 4.445 83.330 5.505 85.490 ;
      RECT 6.065 1.030 7.125 3.190 ;
      RECT 6.065 83.330 7.125 85.490 ;
      RECT 7.685 1.030 8.745 3.190 ;
      RECT 7.685 83.330 8.745 85.490 ;
      RECT 9.305 1.030 10.365 3.190 ;
      RECT 9.305 83.330 10.365 85.490 ;
      RECT 10.925 1.030 11.985 3.190 ;
      RECT 10.925 83.330 11.985 85.490 ;
      RECT 12.545 1.030 13.605 3.190 ;
      RECT 12.545 83.330 13.605 85.490 ;
      RECT 14.165 1.030 15.225 3.190 ;
      RECT 14.165 83.330 15.225 85.490 ;
      RECT 15.785 1.030 17.925 3.190 ;
      RECT 15.785 83.330 17.925 85.490 ;
      RECT 17.635 0.415 17.925 1.030 ;
      RECT 17.635 3.190 17.925 83.330 ;
      RECT 17.635 85.490 17.925 86.105 ;
    LAYER met1 ;
      RECT 2.850 83.365 3.860 85.455 ;
      RECT 4.470 83.365 5.480 85.455 ;
      RECT 6.090 83.365 7.100 85.455 ;
      RECT 7.710 83.365 8.720 85.455 ;
      RECT 9.330 83.365 10.340 85.455 ;
      RECT 10.950 83.365 11.960 85.455 ;
      RECT 12.570 83.365 13.580 85.455 ;
      RECT 14.190 83.365 15.200 85.455 ;
      POLYGON 2.850 1.065 2.850 1.090 2.825 1.090 2.825 3.130 2.850 3.130 2.850 3.155 3.860 3.155 3.860 3.130 4.470 3.130 4.470 3.155 5.480 3.155 5.480 3.130 6.090 3.130 6.090 3.155 7.100 3.155 7.100 3.130 7.710 3.130 7.710 3.155 8.720 3.155 8.720 3.130 9.330 3.130 9.330 3.155 10.340 3.155 10.340 3.130 10.950 3.130 10.950 3.155 11.960 3.155 11.960 3.130 12.570 3.130 12.570 3.155 13.580 3.155 13.580 3.130 14.190 3.130 14.190 3.155 15.200 3.155 15.200 3.130 15.225 3.130 15.225 1.090 15.200 1.090 15.200 1.065 14.190 1.065 14.190 1.090 13.580 1.090 13.580 1.065 12.570 1.065 12.570 1.090 11.960 1.090 11.960 1.065 10.950 1.065 10.950 1.090 10.340 1.090 10.340 1.065 9.330 1.065 9.330 1.090 8.720 1.090 8.720 1.065 7.710 1.065 7.710 1.090 7.100 1.090 7.100 1.065 6.090 1.065 6.090 1.090 5.480 1.090 5.480 1.065 4.470 1.065 4.470 1.090 3.860 1.090 3.860 1.065 ;
  END
END biaspair

END LIBRARY
