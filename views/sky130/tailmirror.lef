# tailmirror from driver-sky130.toml, written by annulet views; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tailmirror
  CLASS BLOCK ;
  FOREIGN tailmirror ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.530 BY 10.750 ;
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.475 0.000 9.055 1.060 ;
    END
  END ibias
  PIN tail
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 2.365 7.085 2.365 7.665 8.475 7.665 8.475 10.750 9.055 10.750 9.055 7.665 15.165 7.665 15.165 7.085 ;
    END
  END tail
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 17.405 0.415 ;
        RECT 0.125 0.415 0.415 10.335 ;
        RECT 0.125 10.335 17.405 10.625 ;
        RECT 0.835 1.470 1.095 10.335 ;
        RECT 1.615 1.470 1.875 10.335 ;
        RECT 3.175 1.470 3.435 10.335 ;
        RECT 4.735 1.470 4.995 10.335 ;
        RECT 6.295 1.470 6.555 10.335 ;
        RECT 7.855 1.470 8.115 10.335 ;
        RECT 9.415 1.470 9.675 10.335 ;
        RECT 10.975 1.470 11.235 10.335 ;
        RECT 12.535 1.470 12.795 10.335 ;
        RECT 14.095 1.470 14.355 10.335 ;
        RECT 15.655 1.470 15.915 10.335 ;
        RECT 16.435 1.470 16.695 10.335 ;
        RECT 17.115 0.415 17.405 10.335 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 17.405 0.415 ;
      RECT 0.125 0.415 0.415 0.815 ;
      RECT 0.125 0.815 1.520 0.985 ;
      RECT 0.125 0.985 0.415 9.765 ;
      RECT 0.125 9.765 1.520 9.935 ;
      RECT 0.125 9.935 0.415 10.335 ;
      RECT 0.125 10.335 17.405 10.625 ;
      RECT 0.880 1.470 1.050 9.280 ;
      RECT 1.660 1.470 1.830 9.280 ;
      RECT 1.970 0.815 15.560 0.985 ;
      RECT 2.440 1.470 2.610 9.280 ;
      RECT 3.220 1.470 3.390 9.280 ;
      RECT 4.000 1.470 4.170 9.280 ;
      RECT 4.780 1.470 4.950 9.280 ;
      RECT 5.560 1.470 5.730 9.280 ;
      RECT 6.340 1.470 6.510 9.280 ;
      RECT 7.120 1.470 7.290 9.280 ;
      RECT 7.900 1.470 8.070 9.280 ;
      RECT 8.680 1.470 8.850 9.280 ;
      RECT 9.460 1.470 9.630 9.280 ;
      RECT 10.240 1.470 10.410 9.280 ;
      RECT 11.020 1.470 11.190 9.280 ;
      RECT 11.800 1.470 11.970 9.280 ;
      RECT 12.580 1.470 12.750 9.280 ;
      RECT 13.360 1.470 13.530 9.280 ;
      RECT 14.140 1.470 14.310 9.280 ;
      RECT 14.920 1.470 15.090 9.280 ;
      RECT 15.700 1.470 15.870 9.280 ;
      RECT 16.010 0.815 17.405 0.985 ;
      RECT 16.010 9.765 17.405 9.935 ;
      RECT 16.480 1.470 16.650 9.280 ;
      RECT 17.115 0.415 17.405 0.815 ;
      RECT 17.115 0.985 17.405 9.765 ;
      RECT 17.115 9.935 17.405 10.335 ;
    LAYER met1 ;
      RECT 2.395 1.470 2.655 9.280 ;
      RECT 3.955 1.470 4.215 9.280 ;
      RECT 5.515 1.470 5.775 9.280 ;
      RECT 7.075 1.470 7.335 9.280 ;
      RECT 10.195 1.470 10.455 9.280 ;
      RECT 11.755 1.470 12.015 9.280 ;
      RECT 13.315 1.470 13.575 9.280 ;
      RECT 14.875 1.470 15.135 9.280 ;
      POLYGON 8.445 0.770 8.445 0.785 1.960 0.785 1.960 1.015 8.445 1.015 8.445 1.030 8.635 1.030 8.635 9.280 8.895 9.280 8.895 1.030 9.085 1.030 9.085 1.015 15.570 1.015 15.570 0.785 9.085 0.785 9.085 0.770 ;
  END
END tailmirror

END LIBRARY
