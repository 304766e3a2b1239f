# driver_nocx from driver-sky130.toml, written by annulet views; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO driver_nocx
  CLASS BLOCK ;
  FOREIGN driver_nocx ;
  ORIGIN 0.000 0.000 ;
  SIZE 18.050 BY 83.575 ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 22.665 0.380 48.685 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 17.670 22.665 18.050 48.685 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 10.245 35.320 10.245 44.705 10.505 44.705 10.505 50.010 15.365 50.010 15.365 51.610 2.825 51.610 2.825 52.190 15.365 52.190 15.365 52.910 15.945 52.910 15.945 50.010 18.050 50.010 18.050 49.630 10.885 49.630 10.885 44.705 11.145 44.705 11.145 35.320 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 6.905 35.320 6.905 44.705 7.165 44.705 7.165 49.630 0.000 49.630 0.000 50.010 2.105 50.010 2.105 52.910 15.225 52.910 15.225 52.330 2.685 52.330 2.685 50.010 7.545 50.010 7.545 44.705 7.805 44.705 7.805 35.320 ;
    END
  END outn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.735 0.000 9.315 2.430 ;
    END
  END vcm
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.835 0.000 9.215 23.445 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 8.735 81.145 9.315 83.575 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 17.925 0.415 ;
        RECT 0.125 0.415 0.415 22.310 ;
        RECT 0.125 22.310 17.925 22.600 ;
        RECT 0.125 50.275 17.925 50.565 ;
        RECT 0.125 50.565 0.415 83.160 ;
        RECT 0.125 83.160 17.925 83.450 ;
        RECT 0.385 22.600 17.665 23.800 ;
        RECT 0.385 23.800 0.675 33.720 ;
        RECT 0.385 33.720 17.665 34.010 ;
        RECT 1.095 24.855 1.355 33.720 ;
        RECT 1.875 24.855 2.135 33.720 ;
        RECT 2.410 44.325 5.945 44.705 ;
        RECT 2.410 44.705 2.790 50.275 ;
        RECT 3.435 24.855 3.695 33.720 ;
        RECT 4.995 24.855 5.255 33.720 ;
        RECT 5.275 34.640 12.775 34.930 ;
        RECT 5.275 34.930 5.565 43.770 ;
        RECT 5.275 43.770 12.775 44.060 ;
        RECT 5.565 34.010 12.485 34.640 ;
        RECT 5.565 44.060 5.945 44.325 ;
        RECT 6.555 24.855 6.815 33.720 ;
        RECT 8.115 24.855 8.375 33.720 ;
        RECT 9.675 24.855 9.935 33.720 ;
        RECT 11.235 24.855 11.495 33.720 ;
        RECT 12.105 44.060 12.485 44.325 ;
        RECT 12.105 44.325 15.640 44.705 ;
        RECT 12.485 34.930 12.775 43.770 ;
        RECT 12.795 24.855 13.055 33.720 ;
        RECT 14.355 24.855 14.615 33.720 ;
        RECT 15.260 44.705 15.640 50.275 ;
        RECT 15.915 24.855 16.175 33.720 ;
        RECT 16.695 24.855 16.955 33.720 ;
        RECT 17.375 23.800 17.665 33.720 ;
        RECT 17.635 0.415 17.925 22.310 ;
        RECT 17.635 50.565 17.925 83.160 ;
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
      RECT 0.125 50.275 17.925 50.565 ;
      RECT 0.125 50.565 0.415 51.180 ;
      RECT 0.125 51.180 2.265 53.340 ;
      RECT 0.125 53.340 0.415 80.385 ;
      RECT 0.125 80.385 2.265 82.545 ;
      RECT 0.125 82.545 0.415 83.160 ;
      RECT 0.125 83.160 17.925 83.450 ;
      RECT 0.385 23.510 17.665 23.800 ;
      RECT 0.385 23.800 0.675 24.200 ;
      RECT 0.385 24.200 1.780 24.370 ;
      RECT 0.385 24.370 0.675 33.150 ;
      RECT 0.385 33.150 1.780 33.320 ;
      RECT 0.385 33.320 0.675 33.720 ;
      RECT 0.385 33.720 17.665 34.010 ;
      RECT 1.140 24.855 1.310 32.665 ;
      RECT 1.920 24.855 2.090 32.665 ;
      RECT 2.230 24.200 15.820 24.370 ;
      RECT 2.700 24.855 2.870 32.665 ;
      RECT 2.825 1.030 3.885 3.190 ;
      RECT 2.825 19.535 3.885 21.695 ;
      RECT 2.825 51.180 3.885 53.340 ;
      RECT 2.825 80.385 3.885 82.545 ;
      RECT 3.480 24.855 3.650 32.665 ;
      RECT 4.260 24.855 4.430 32.665 ;
      RECT 4.445 1.030 5.505 3.190 ;
      RECT 4.445 19.535 5.505 21.695 ;
      RECT 4.445 51.180 5.505 53.340 ;
      RECT 4.445 80.385 5.505 82.545 ;
      RECT 5.040 24.855 5.210 32.665 ;
      RECT 5.275 34.640 12.775 34.930 ;
      RECT 5.275 34.930 5.565 43.770 ;
      RECT 5.275 43.770 12.775 44.060 ;
      RECT 5.820 24.855 5.990 32.665 ;
      RECT 5.965 34.930 6.135 35.770 ;
      RECT 5.965 36.125 6.135 42.575 ;
      RECT 5.965 42.930 6.135 43.770 ;
      RECT 6.065 1.030 7.125 3.190 ;
      RECT 6.065 19.535 7.125 21.695 ;
      RECT 6.065 51.180 7.125 53.340 ;
      RECT 6.065 80.385 7.125 82.545 ;
      RECT 6.600 24.855 6.770 32.665 ;
      RECT 6.650 35.395 11.400 35.565 ;
      RECT 6.650 35.825 11.400 35.995 ;
      RECT 6.650 36.255 11.400 36.425 ;
      RECT 6.650 36.685 11.400 36.855 ;
      RECT 6.650 37.115 11.400 37.285 ;
      RECT 6.650 37.545 11.400 37.715 ;
      RECT 6.650 37.975 11.400 38.145 ;
      RECT 6.650 38.405 11.400 38.575 ;
      RECT 6.650 38.835 11.400 39.005 ;
      RECT 6.650 39.265 11.400 39.435 ;
      RECT 6.650 39.695 11.400 39.865 ;
      RECT 6.650 40.125 11.400 40.295 ;
      RECT 6.650 40.555 11.400 40.725 ;
      RECT 6.650 40.985 11.400 41.155 ;
      RECT 6.650 41.415 11.400 41.585 ;
      RECT 6.650 41.845 11.400 42.015 ;
      RECT 6.650 42.275 11.400 42.445 ;
      RECT 6.650 42.705 11.400 42.875 ;
      RECT 6.650 43.135 11.400 43.305 ;
      RECT 7.380 24.855 7.550 32.665 ;
      RECT 7.685 1.030 8.745 3.190 ;
      RECT 7.685 19.535 8.745 21.695 ;
      RECT 7.685 51.180 8.745 53.340 ;
      RECT 7.685 80.385 8.745 82.545 ;
      RECT 8.160 24.855 8.330 32.665 ;
      RECT 8.940 24.855 9.110 32.665 ;
      RECT 9.305 1.030 10.365 3.190 ;
      RECT 9.305 19.535 10.365 21.695 ;
      RECT 9.305 51.180 10.365 53.340 ;
      RECT 9.305 80.385 10.365 82.545 ;
      RECT 9.720 24.855 9.890 32.665 ;
      RECT 10.500 24.855 10.670 32.665 ;
      RECT 10.925 1.030 11.985 3.190 ;
      RECT 10.925 19.535 11.985 21.695 ;
      RECT 10.925 51.180 11.985 53.340 ;
      RECT 10.925 80.385 11.985 82.545 ;
      RECT 11.280 24.855 11.450 32.665 ;
      RECT 11.915 34.930 12.085 35.770 ;
      RECT 11.915 36.125 12.085 42.575 ;
      RECT 11.915 42.930 12.085 43.770 ;
      RECT 12.060 24.855 12.230 32.665 ;
      RECT 12.485 34.930 12.775 43.770 ;
      RECT 12.545 1.030 13.605 3.190 ;
      RECT 12.545 19.535 13.605 21.695 ;
      RECT 12.545 51.180 13.605 53.340 ;
      RECT 12.545 80.385 13.605 82.545 ;
      RECT 12.840 24.855 13.010 32.665 ;
      RECT 13.620 24.855 13.790 32.665 ;
      RECT 14.165 1.030 15.225 3.190 ;
      RECT 14.165 19.535 15.225 21.695 ;
      RECT 14.165 51.180 15.225 53.340 ;
      RECT 14.165 80.385 15.225 82.545 ;
      RECT 14.400 24.855 14.570 32.665 ;
      RECT 15.180 24.855 15.350 32.665 ;
      RECT 15.785 1.030 17.925 3.190 ;
      RECT 15.785 19.535 17.925 21.695 ;
      RECT 15.785 51.180 17.925 53.340 ;
      RECT 15.785 80.385 17.925 82.545 ;
      RECT 15.960 24.855 16.130 32.665 ;
      RECT 16.270 24.200 17.665 24.370 ;
      RECT 16.270 33.150 17.665 33.320 ;
      RECT 16.740 24.855 16.910 32.665 ;
      RECT 17.375 23.800 17.665 24.200 ;
      RECT 17.375 24.370 17.665 33.150 ;
      RECT 17.375 33.320 17.665 33.720 ;
      RECT 17.635 0.415 17.925 1.030 ;
      RECT 17.635 3.190 17.925 19.535 ;
      RECT 17.635 21.695 17.925 22.310 ;
      RECT 17.635 50.565 17.925 51.180 ;
      RECT 17.635 53.340 17.925 80.385 ;
      RECT 17.635 82.545 17.925 83.160 ;
    LAYER met1 ;
      RECT 2.655 24.855 2.915 32.665 ;
      RECT 2.850 19.570 3.860 21.660 ;
      RECT 2.850 51.215 3.860 53.305 ;
      RECT 4.215 24.855 4.475 32.665 ;
      RECT 4.470 19.570 5.480 21.660 ;
      RECT 4.470 51.215 5.480 53.305 ;
      RECT 5.775 24.855 6.035 32.665 ;
      RECT 6.090 19.570 7.100 21.660 ;
      RECT 6.090 51.215 7.100 53.305 ;
      RECT 6.650 35.350 11.400 35.610 ;
      RECT 6.650 35.780 11.400 36.040 ;
      RECT 6.650 36.210 11.400 36.470 ;
      RECT 6.650 36.640 11.400 36.900 ;
      RECT 6.650 37.070 11.400 37.330 ;
      RECT 6.650 37.500 11.400 37.760 ;
      RECT 6.650 37.930 11.400 38.190 ;
      RECT 6.650 38.360 11.400 38.620 ;
      RECT 6.650 38.790 11.400 39.050 ;
      RECT 6.650 39.220 11.400 39.480 ;
      RECT 6.650 39.650 11.400 39.910 ;
      RECT 6.650 40.080 11.400 40.340 ;
      RECT 6.650 40.510 11.400 40.770 ;
      RECT 6.650 40.940 11.400 41.200 ;
      RECT 6.650 41.370 11.400 41.630 ;
      RECT 6.650 41.800 11.400 42.060 ;
      RECT 6.650 42.230 11.400 42.490 ;
      RECT 6.650 42.660 11.400 42.920 ;
      RECT 6.650 43.090 11.400 43.350 ;
      RECT 7.335 24.855 7.595 32.665 ;
      RECT 7.710 19.570 8.720 21.660 ;
      RECT 7.710 51.215 8.720 53.305 ;
      RECT 9.330 19.570 10.340 21.660 ;
      RECT 9.330 51.215 10.340 53.305 ;
      RECT 10.455 24.855 10.715 32.665 ;
      RECT 10.950 19.570 11.960 21.660 ;
      RECT 10.950 51.215 11.960 53.305 ;
      RECT 12.015 24.855 12.275 32.665 ;
      RECT 12.570 19.570 13.580 21.660 ;
      RECT 12.570 51.215 13.580 53.305 ;
      RECT 13.575 24.855 13.835 32.665 ;
      RECT 14.190 19.570 15.200 21.660 ;
      RECT 14.190 51.215 15.200 53.305 ;
      RECT 15.135 24.855 15.395 32.665 ;
      POLYGON 2.850 1.065 2.850 1.090 2.825 1.090 2.825 3.130 2.850 3.130 2.850 3.155 3.860 3.155 3.860 3.130 4.470 3.130 4.470 3.155 5.480 3.155 5.480 3.130 6.090 3.130 6.090 3.155 7.100 3.155 7.100 3.130 7.710 3.130 7.710 3.155 8.720 3.155 8.720 3.130 9.330 3.130 9.330 3.155 10.340 3.155 10.340 3.130 10.950 3.130 10.950 3.155 11.960 3.155 11.960 3.130 12.570 3.130 12.570 3.155 13.580 3.155 13.580 3.130 14.190 3.130 14.190 3.155 15.200 3.155 15.200 3.130 15.225 3.130 15.225 1.090 15.200 1.090 15.200 1.065 14.190 1.065 14.190 1.090 13.580 1.090 13.580 1.065 12.570 1.065 12.570 1.090 11.960 1.090 11.960 1.065 10.950 1.065 10.950 1.090 10.340 1.090 10.340 1.065 9.330 1.065 9.330 1.090 8.720 1.090 8.720 1.065 7.710 1.065 7.710 1.090 7.100 1.090 7.100 1.065 6.090 1.065 6.090 1.090 5.480 1.090 5.480 1.065 4.470 1.065 4.470 1.090 3.860 1.090 3.860 1.065 ;
      POLYGON 2.850 80.420 2.850 80.445 2.825 80.445 2.825 82.485 2.850 82.485 2.850 82.510 3.860 82.510 3.860 82.485 4.470 82.485 4.470 82.510 5.480 82.510 5.480 82.485 6.090 82.485 6.090 82.510 7.100 82.510 7.100 82.485 7.710 82.485 7.710 82.510 8.720 82.510 8.720 82.485 9.330 82.485 9.330 82.510 10.340 82.510 10.340 82.485 10.950 82.485 10.950 82.510 11.960 82.510 11.960 82.485 12.570 82.485 12.570 82.510 13.580 82.510 13.580 82.485 14.190 82.485 14.190 82.510 15.200 82.510 15.200 82.485 15.225 82.485 15.225 80.445 15.200 80.445 15.200 80.420 14.190 80.420 14.190 80.445 13.580 80.445 13.580 80.420 12.570 80.420 12.570 80.445 11.960 80.445 11.960 80.420 10.950 80.420 10.950 80.445 10.340 80.445 10.340 80.420 9.330 80.420 9.330 80.445 8.720 80.445 8.720 80.420 7.710 80.420 7.710 80.445 7.100 80.445 7.100 80.420 6.090 80.420 6.090 80.445 5.480 80.445 5.480 80.420 4.470 80.420 4.470 80.445 3.860 80.445 3.860 80.420 ;
      POLYGON 5.935 36.145 5.935 38.870 5.920 38.870 5.920 39.830 5.935 39.830 5.935 42.555 6.165 42.555 6.165 39.830 6.180 39.830 6.180 38.870 6.165 38.870 6.165 36.145 ;
      POLYGON 8.705 24.155 8.705 24.170 2.220 24.170 2.220 24.400 8.705 24.400 8.705 24.415 8.895 24.415 8.895 32.665 9.155 32.665 9.155 24.415 9.345 24.415 9.345 24.400 15.830 24.400 15.830 24.170 9.345 24.170 9.345 24.155 ;
      POLYGON 11.885 36.145 11.885 38.870 11.870 38.870 11.870 39.830 11.885 39.830 11.885 42.555 12.115 42.555 12.115 39.830 12.130 39.830 12.130 38.870 12.115 38.870 12.115 36.145 ;
    LAYER met2 ;
      POLYGON 2.105 19.965 2.105 22.865 0.380 22.865 0.380 22.665 0.000 22.665 0.000 23.445 0.380 23.445 0.380 23.245 2.685 23.245 2.685 20.545 15.225 20.545 15.225 19.965 ;
      POLYGON 2.625 30.470 2.625 31.050 8.735 31.050 8.735 34.515 8.575 34.515 8.575 43.380 9.475 43.380 9.475 34.515 9.315 34.515 9.315 31.050 15.425 31.050 15.425 30.470 ;
      POLYGON 5.150 38.900 5.150 39.160 0.380 39.160 0.380 38.960 0.000 38.960 0.000 39.740 0.380 39.740 0.380 39.540 5.150 39.540 5.150 39.800 6.210 39.800 6.210 38.900 ;
      POLYGON 8.835 22.665 8.835 22.865 8.735 22.865 8.735 24.445 9.315 24.445 9.315 22.865 9.215 22.865 9.215 22.665 ;
      POLYGON 11.840 38.900 11.840 39.800 12.900 39.800 12.900 39.540 17.670 39.540 17.670 39.740 18.050 39.740 18.050 38.960 17.670 38.960 17.670 39.160 12.900 39.160 12.900 38.900 ;
      POLYGON 15.365 19.965 15.365 20.685 2.825 20.685 2.825 21.265 15.365 21.265 15.365 23.245 17.670 23.245 17.670 23.445 18.050 23.445 18.050 22.665 17.670 22.665 17.670 22.865 15.945 22.865 15.945 19.965 ;
    LAYER met3 ;
      RECT 9.515 45.525 10.860 45.905 ;
      POLYGON 4.935 44.845 4.935 47.105 2.930 47.105 2.930 49.490 5.315 49.490 5.315 45.225 8.535 45.225 8.535 44.845 ;
      POLYGON 8.835 44.845 8.835 45.525 7.190 45.525 7.190 45.905 9.215 45.905 9.215 45.225 10.295 45.225 10.295 44.845 ;
      POLYGON 11.955 44.845 11.955 45.225 12.735 45.225 12.735 49.490 15.120 49.490 15.120 47.105 13.115 47.105 13.115 44.845 ;
    LAYER met4 ;
      RECT 9.515 44.845 12.735 45.225 ;
      POLYGON 2.930 47.330 2.930 48.105 0.380 48.105 0.380 47.905 0.000 47.905 0.000 48.685 0.380 48.685 0.380 48.485 2.930 48.485 2.930 49.260 5.090 49.260 5.090 47.330 ;
      POLYGON 7.755 44.845 7.755 45.225 8.835 45.225 8.835 45.905 10.295 45.905 10.295 45.525 9.215 45.525 9.215 44.845 ;
      POLYGON 12.960 47.330 12.960 49.260 15.120 49.260 15.120 48.485 17.670 48.485 17.670 48.685 18.050 48.685 18.050 47.905 17.670 47.905 17.670 48.105 15.120 48.105 15.120 47.330 ;
  END
END driver_nocx

END LIBRARY
