# biaspair from driver-sky130.toml, written by annulet views; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO biaspair
  CLASS BLOCK ;
  FOREIGN biaspair ;
  ORIGIN 0.000 0.000 ;
  SIZE 18.050 BY 22.725 ;
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 2.105 19.965 2.105 22.725 2.685 22.725 2.685 20.545 15.225 20.545 15.225 19.965 ;
    END
  END inp
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 15.365 19.965 15.365 20.685 2.825 20.685 2.825 21.265 15.365 21.265 15.365 22.725 15.945 22.725 15.945 19.965 ;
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
        RECT 0.125 0.415 0.415 22.310 ;
        RECT 0.125 22.310 17.925 22.600 ;
        RECT 17.635 0.415 17.925 22.310 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 17.925 0.415 ;
      RECT 0.125 0.415 0.415 1.030 ;
      RECT 0.125 1.030 2.265 3.190 ;
      RECT 0.125 3.190 0.415 19.535 ;
      RECT 0.125 19.535 2.265 21.695 ;
      RECT 0.125 21.695 0.415 22.310 ;
      RECT 0.125 22.310 17.925 22.600 ;
      RECT 2.825 1.030 3.885 3.190 ;
      RECT 2.825 19.535 3.885 21.695 ;
      RECT 4.445 1.030 5.505 3.190 ;
      RECT 4.445 19.535 5.505 21.695 ;
      RECT 6.065 1.030 7.125 3.190 ;
      RECT 6.065 19.535 7.125 21.695 ;
      RECT 7.685 1.030 8.745 3.190 ;
      RECT 7.685 19.535 8.745 21.695 ;
      RECT 9.305 1.030 10.365 3.190 ;
      RECT 9.305 19.535 10.365 21.695 ;
      RECT 10.925 1.030 11.985 3.190 ;
      RECT 10.925 19.535 11.985 21.695 ;
      RECT 12.545 1.030 13.605 3.190 ;
      RECT 12.545 19.535 13.605 21.695 ;
      RECT 14.165 1.030 15.225 3.190 ;
      RECT 14.165 19.535 15.225 21.695 ;
      RECT 15.785 1.030 17.925 3.190 ;
      RECT 15.785 19.535 17.925 21.695 ;
      RECT 17.635 0.415 17.925 1.030 ;
      RECT 17.635 3.190 17.925 19.535 ;
      RECT 17.635 21.695 17.925 22.310 ;
    LAYER met1 ;
      RECT 2.850 19.570 3.860 21.660 ;
      RECT 4.470 19.570 5.480 21.660 ;
      RECT 6.090 19.570 7.100 21.660 ;
      RECT 7.710 19.570 8.720 21.660 ;
      RECT 9.330 19.570 10.340 21.660 ;
      RECT 10.950 19.570 11.960 21.660 ;
      RECT 12.570 19.570 13.580 21.660 ;
      RECT 14.190 19.570 15.200 21.660 ;
      POLYGON 2.850 1.065 2.850 1.090 2.825 1.090 2.825 3.130 2.850 3.130 2.850 3.155 3.860 3.155 3.860 3.130 4.470 3.130 4.470 3.155 5.480 3.155 5.480 3.130 6.090 3.130 6.090 3.155 7.100 3.155 7.100 3.130 7.710 3.130 7.710 3.155 8.720 3.155 8.720 3.130 9.330 3.130 9.330 3.155 10.340 3.155 10.340 3.130 10.950 3.130 10.950 3.155 11.960 3.155 11.960 3.130 12.570 3.130 12.570 3.155 13.580 3.155 13.580 3.130 14.190 3.130 14.190 3.155 15.200 3.155 15.200 3.130 15.225 3.130 15.225 1.090 15.200 1.090 15.200 1.065 14.190 1.065 14.190 1.090 13.580 1.090 13.580 1.065 12.570 1.065 12.570 1.090 11.960 1.090 11.960 1.065 10.950 1.065 10.950 1.090 10.340 1.090 10.340 1.065 9.330 1.065 9.330 1.090 8.720 1.090 8.720 1.065 7.710 1.065 7.710 1.090 7.100 1.090 7.100 1.065 6.090 1.065 6.090 1.090 5.480 1.090 5.480 1.065 4.470 1.065 4.470 1.090 3.860 1.090 3.860 1.065 ;
  END
END biaspair

END LIBRARY
