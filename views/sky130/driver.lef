# driver from driver-sky130.toml, written by annulet views; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO driver
  CLASS BLOCK ;
  FOREIGN driver ;
  ORIGIN 0.000 0.000 ;
  SIZE 18.050 BY 147.875 ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 86.460 0.380 113.005 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 17.670 86.460 18.050 113.005 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 10.245 99.115 10.245 109.040 10.505 109.040 10.505 114.310 15.365 114.310 15.365 115.910 2.825 115.910 2.825 116.490 15.365 116.490 15.365 117.210 15.945 117.210 15.945 114.310 18.050 114.310 18.050 113.930 10.885 113.930 10.885 109.040 11.145 109.040 11.145 99.115 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 6.905 99.115 6.905 109.040 7.165 109.040 7.165 113.930 0.000 113.930 0.000 114.310 2.105 114.310 2.105 117.210 15.225 117.210 15.225 116.630 2.685 116.630 2.685 114.310 7.545 114.310 7.545 109.040 7.805 109.040 7.805 99.115 ;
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
        RECT 8.835 0.000 9.215 87.240 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 8.735 145.445 9.315 147.875 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 17.925 0.415 ;
        RECT 0.125 0.415 0.415 86.105 ;
        RECT 0.125 86.105 17.925 86.395 ;
        RECT 0.125 114.575 17.925 114.865 ;
        RECT 0.125 114.865 0.415 147.460 ;
        RECT 0.125 147.460 17.925 147.750 ;
        RECT 0.385 86.395 17.665 87.595 ;
        RECT 0.385 87.595 0.675 97.515 ;
        RECT 0.385 97.515 17.665 97.805 ;
        RECT 1.095 88.650 1.355 97.515 ;
        RECT 1.875 88.650 2.135 97.515 ;
        RECT 2.445 108.660 5.945 109.040 ;
        RECT 2.445 109.040 2.825 114.575 ;
        RECT 3.435 88.650 3.695 97.515 ;
        RECT 4.995 88.650 5.255 97.515 ;
        RECT 5.275 98.435 12.775 98.725 ;
        RECT 5.275 98.725 5.565 108.105 ;
        RECT 5.275 108.105 12.775 108.395 ;
        RECT 5.565 97.805 12.485 98.435 ;
        RECT 5.565 108.395 5.945 108.660 ;
        RECT 6.555 88.650 6.815 97.515 ;
        RECT 8.115 88.650 8.375 97.515 ;
        RECT 9.675 88.650 9.935 97.515 ;
        RECT 11.235 88.650 11.495 97.515 ;
        RECT 12.105 108.395 12.485 108.660 ;
        RECT 12.105 108.660 15.605 109.040 ;
        RECT 12.485 98.725 12.775 108.105 ;
        RECT 12.795 88.650 13.055 97.515 ;
        RECT 14.355 88.650 14.615 97.515 ;
        RECT 15.225 109.040 15.605 114.575 ;
        RECT 15.915 88.650 16.175 97.515 ;
        RECT 16.695 88.650 16.955 97.515 ;
        RECT 17.375 87.595 17.665 97.515 ;
        RECT 17.635 0.415 17.925 86.105 ;
        RECT 17.635 114.865 17.925 147.460 ;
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
      RECT 0.125 114.575 17.925 114.865 ;
      RECT 0.125 114.865 0.415 115.480 ;
      RECT 0.125 115.480 2.265 117.640 ;
      RECT 0.125 117.640 0.415 144.685 ;
      RECT 0.125 144.685 2.265 146.845 ;
      RECT 0.125 146.845 0.415 147.460 ;
      RECT 0.125 147.460 17.925 147.750 ;
      RECT 0.385 87.305 17.665 87.595 ;
      RECT 0.385 87.595 0.675 87.995 ;
      RECT 0.385 87.995 1.780 88.165 ;
      RECT 0.385 88.165 0.675 96.945 ;
      RECT 0.385 96.945 1.780 97.115 ;
      RECT 0.385 97.115 0.675 97.515 ;
      RECT 0.385 97.515 17.665 97.805 ;
      RECT 1.140 88.650 1.310 96.460 ;
      RECT 1.920 88.650 2.090 96.460 ;
      RECT 2.230 87.995 15.820 88.165 ;
      RECT 2.700 88.650 2.870 96.460 ;
      RECT 2.825 1.030 3.885 3.190 ;
      RECT 2.825 83.330 3.885 85.490 ;
      RECT 2.825 115.480 3.885 117.640 ;
      RECT 2.825 144.685 3.885 146.845 ;
      RECT 3.480 88.650 3.650 96.460 ;
      RECT 4.260 88.650 4.430 96.460 ;
      RECT 4.445 1.030 5.505 3.190 ;
      RECT 4.445 83.330 5.505 85.490 ;
      RECT 4.445 115.480 5.505 117.640 ;
      RECT 4.445 144.685 5.505 146.845 ;
      RECT 5.040 88.650 5.210 96.460 ;
      RECT 5.275 98.435 12.775 98.725 ;
      RECT 5.275 98.725 5.565 108.105 ;
      RECT 5.275 108.105 12.775 108.395 ;
      RECT 5.820 88.650 5.990 96.460 ;
      RECT 5.965 98.725 6.135 99.595 ;
      RECT 5.965 100.020 6.135 106.810 ;
      RECT 5.965 107.235 6.135 108.105 ;
      RECT 6.065 1.030 7.125 3.190 ;
      RECT 6.065 83.330 7.125 85.490 ;
      RECT 6.065 115.480 7.125 117.640 ;
      RECT 6.065 144.685 7.125 146.845 ;
      RECT 6.600 88.650 6.770 96.460 ;
      RECT 6.650 99.190 11.400 99.360 ;
      RECT 6.650 99.650 11.400 99.820 ;
      RECT 6.650 100.110 11.400 100.280 ;
      RECT 6.650 100.570 11.400 100.740 ;
      RECT 6.650 101.030 11.400 101.200 ;
      RECT 6.650 101.490 11.400 101.660 ;
      RECT 6.650 101.950 11.400 102.120 ;
      RECT 6.650 102.410 11.400 102.580 ;
      RECT 6.650 102.870 11.400 103.040 ;
      RECT 6.650 103.330 11.400 103.500 ;
      RECT 6.650 103.790 11.400 103.960 ;
      RECT 6.650 104.250 11.400 104.420 ;
      RECT 6.650 104.710 11.400 104.880 ;
      RECT 6.650 105.170 11.400 105.340 ;
      RECT 6.650 105.630 11.400 105.800 ;
      RECT 6.650 106.090 11.400 106.260 ;
      RECT 6.650 106.550 11.400 106.720 ;
      RECT 6.650 107.010 11.400 107.180 ;
      RECT 6.650 107.470 11.400 107.640 ;
      RECT 7.380 88.650 7.550 96.460 ;
      RECT 7.685 1.030 8.745 3.190 ;
      RECT 7.685 83.330 8.745 85.490 ;
      RECT 7.685 115.480 8.745 117.640 ;
      RECT 7.685 144.685 8.745 146.845 ;
      RECT 8.160 88.650 8.330 96.460 ;
      RECT 8.940 88.650 9.110 96.460 ;
      RECT 9.305 1.030 10.365 3.190 ;
      RECT 9.305 83.330 10.365 85.490 ;
      RECT 9.305 115.480 10.365 117.640 ;
      RECT 9.305 144.685 10.365 146.845 ;
      RECT 9.720 88.650 9.890 96.460 ;
      RECT 10.500 88.650 10.670 96.460 ;
      RECT 10.925 1.030 11.985 3.190 ;
      RECT 10.925 83.330 11.985 85.490 ;
      RECT 10.925 115.480 11.985 117.640 ;
      RECT 10.925 144.685 11.985 146.845 ;
      RECT 11.280 88.650 11.450 96.460 ;
      RECT 11.915 98.725 12.085 99.595 ;
      RECT 11.915 100.020 12.085 106.810 ;
      RECT 11.915 107.235 12.085 108.105 ;
      RECT 12.060 88.650 12.230 96.460 ;
      RECT 12.485 98.725 12.775 108.105 ;
      RECT 12.545 1.030 13.605 3.190 ;
      RECT 12.545 83.330 13.605 85.490 ;
      RECT 12.545 115.480 13.605 117.640 ;
      RECT 12.545 144.685 13.605 146.845 ;
      RECT 12.840 88.650 13.010 96.460 ;
      RECT 13.620 88.650 13.790 96.460 ;
      RECT 14.165 1.030 15.225 3.190 ;
      RECT 14.165 83.330 15.225 85.490 ;
      RECT 14.165 115.480 15.225 117.640 ;
      RECT 14.165 144.685 15.225 146.845 ;
      RECT 14.400 88.650 14.570 96.460 ;
      RECT 15.180 88.650 15.350 96.460 ;
      RECT 15.785 1.030 17.925 3.190 ;
      RECT 15.785 83.330 17.925 85.490 ;
      RECT 15.785 115.480 17.925 117.640 ;
      RECT 15.785 144.685 17.925 146.845 ;
      RECT 15.960 88.650 16.130 96.460 ;
      RECT 16.270 87.995 17.665 88.165 ;
      RECT 16.270 96.945 17.665 97.115 ;
      RECT 16.740 88.650 16.910 96.460 ;
      RECT 17.375 87.595 17.665 87.995 ;
      RECT 17.375 88.165 17.665 96.945 ;
      RECT 17.375 97.115 17.665 97.515 ;
      RECT 17.635 0.415 17.925 1.030 ;
      RECT 17.635 3.190 17.925 83.330 ;
      RECT 17.635 85.490 17.925 86.105 ;
      RECT 17.635 114.865 17.925 115.480 ;
      RECT 17.635 117.640 17.925 144.685 ;
      RECT 17.635 146.845 17.925 147.460 ;
    LAYER met1 ;
      RECT 2.655 88.650 2.915 96.460 ;
      RECT 2.850 83.365 3.860 85.455 ;
      RECT 2.850 115.515 3.860 117.605 ;
      RECT 4.215 88.650 4.475 96.460 ;
      RECT 4.470 83.365 5.480 85.455 ;
      RECT 4.470 115.515 5.480 117.605 ;
      RECT 5.775 88.650 6.035 96.460 ;
      RECT 6.090 83.365 7.100 85.455 ;
      RECT 6.090 115.515 7.100 117.605 ;
      RECT 6.650 99.145 11.400 99.405 ;
      RECT 6.650 99.605 11.400 99.865 ;
      RECT 6.650 100.065 11.400 100.325 ;
      RECT 6.650 100.525 11.400 100.785 ;
      RECT 6.650 100.985 11.400 101.245 ;
      RECT 6.650 101.445 11.400 101.705 ;
      RECT 6.650 101.905 11.400 102.165 ;
      RECT 6.650 102.365 11.400 102.625 ;
      RECT 6.650 102.825 11.400 103.085 ;
      RECT 6.650 103.285 11.400 103.545 ;
      RECT 6.650 103.745 11.400 104.005 ;
      RECT 6.650 104.205 11.400 104.465 ;
      RECT 6.650 104.665 11.400 104.925 ;
      RECT 6.650 105.125 11.400 105.385 ;
      RECT 6.650 105.585 11.400 105.845 ;
      RECT 6.650 106.045 11.400 106.305 ;
      RECT 6.650 106.505 11.400 106.765 ;
      RECT 6.650 106.965 11.400 107.225 ;
      RECT 6.650 107.425 11.400 107.685 ;
      RECT 7.335 88.650 7.595 96.460 ;
      RECT 7.710 83.365 8.720 85.455 ;
      RECT 7.710 115.515 8.720 117.605 ;
      RECT 9.330 83.365 10.340 85.455 ;
      RECT 9.330 115.515 10.340 117.605 ;
      RECT 10.455 88.650 10.715 96.460 ;
      RECT 10.950 83.365 11.960 85.455 ;
      RECT 10.950 115.515 11.960 117.605 ;
      RECT 12.015 88.650 12.275 96.460 ;
      RECT 12.570 83.365 13.580 85.455 ;
      RECT 12.570 115.515 13.580 117.605 ;
      RECT 13.575 88.650 13.835 96.460 ;
      RECT 14.190 83.365 15.200 85.455 ;
      RECT 14.190 115.515 15.200 117.605 ;
      RECT 15.135 88.650 15.395 96.460 ;
      POLYGON 2.850 1.065 2.850 1.090 2.825 1.090 2.825 3.130 2.850 3.130 2.850 3.155 3.860 3.155 3.860 3.130 4.470 3.130 4.470 3.155 5.480 3.155 5.480 3.130 6.090 3.130 6.090 3.155 7.100 3.155 7.100 3.130 7.710 3.130 7.710 3.155 8.720 3.155 8.720 3.130 9.330 3.130 9.330 3.155 10.340 3.155 10.340 3.130 10.950 3.130 10.950 3.155 11.960 3.155 11.960 3.130 12.570 3.130 12.570 3.155 13.580 3.155 13.580 3.130 14.190 3.130 14.190 3.155 15.200 3.155 15.200 3.130 15.225 3.130 15.225 1.090 15.200 1.090 15.200 1.065 14.190 1.065 14.190 1.090 13.580 1.090 13.580 1.065 12.570 1.065 12.570 1.090 11.960 1.090 11.960 1.065 10.950 1.065 10.950 1.090 10.340 1.090 10.340 1.065 9.330 1.065 9.330 1.090 8.720 1.090 8.720 1.065 7.710 1.065 7.710 1.090 7.100 1.090 7.100 1.065 6.090 1.065 6.090 1.090 5.480 1.090 5.480 1.065 4.470 1.065 4.470 1.090 3.860 1.090 3.860 1.065 ;
      POLYGON 2.850 144.720 2.850 144.745 2.825 144.745 2.825 146.785 2.850 146.785 2.850 146.810 3.860 146.810 3.860 146.785 4.470 146.785 4.470 146.810 5.480 146.810 5.480 146.785 6.090 146.785 6.090 146.810 7.100 146.810 7.100 146.785 7.710 146.785 7.710 146.810 8.720 146.810 8.720 146.785 9.330 146.785 9.330 146.810 10.340 146.810 10.340 146.785 10.950 146.785 10.950 146.810 11.960 146.810 11.960 146.785 12.570 146.785 12.570 146.810 13.580 146.810 13.580 146.785 14.190 146.785 14.190 146.810 15.200 146.810 15.200 146.785 15.225 146.785 15.225 144.745 15.200 144.745 15.200 144.720 14.190 144.720 14.190 144.745 13.580 144.745 13.580 144.720 12.570 144.720 12.570 144.745 11.960 144.745 11.960 144.720 10.950 144.720 10.950 144.745 10.340 144.745 10.340 144.720 9.330 144.720 9.330 144.745 8.720 144.745 8.720 144.720 7.710 144.720 7.710 144.745 7.100 144.745 7.100 144.720 6.090 144.720 6.090 144.745 5.480 144.745 5.480 144.720 4.470 144.720 4.470 144.745 3.860 144.745 3.860 144.720 ;
      POLYGON 5.935 100.030 5.935 102.935 5.920 102.935 5.920 103.895 5.935 103.895 5.935 106.800 6.165 106.800 6.165 103.895 6.180 103.895 6.180 102.935 6.165 102.935 6.165 100.030 ;
      POLYGON 8.705 87.950 8.705 87.965 2.220 87.965 2.220 88.195 8.705 88.195 8.705 88.210 8.895 88.210 8.895 96.460 9.155 96.460 9.155 88.210 9.345 88.210 9.345 88.195 15.830 88.195 15.830 87.965 9.345 87.965 9.345 87.950 ;
      POLYGON 11.885 100.030 11.885 102.935 11.870 102.935 11.870 103.895 11.885 103.895 11.885 106.800 12.115 106.800 12.115 103.895 12.130 103.895 12.130 102.935 12.115 102.935 12.115 100.030 ;
    LAYER met2 ;
      POLYGON 2.105 83.760 2.105 86.660 0.380 86.660 0.380 86.460 0.000 86.460 0.000 87.240 0.380 87.240 0.380 87.040 2.685 87.040 2.685 84.340 15.225 84.340 15.225 83.760 ;
      POLYGON 2.625 94.265 2.625 94.845 8.735 94.845 8.735 98.310 8.575 98.310 8.575 107.715 9.475 107.715 9.475 98.310 9.315 98.310 9.315 94.845 15.425 94.845 15.425 94.265 ;
      POLYGON 5.150 102.965 5.150 103.225 0.380 103.225 0.380 103.025 0.000 103.025 0.000 103.805 0.380 103.805 0.380 103.605 5.150 103.605 5.150 103.865 6.210 103.865 6.210 102.965 ;
      POLYGON 8.835 86.460 8.835 86.660 8.735 86.660 8.735 88.240 9.315 88.240 9.315 86.660 9.215 86.660 9.215 86.460 ;
      POLYGON 11.840 102.965 11.840 103.865 12.900 103.865 12.900 103.605 17.670 103.605 17.670 103.805 18.050 103.805 18.050 103.025 17.670 103.025 17.670 103.225 12.900 103.225 12.900 102.965 ;
      POLYGON 15.365 83.760 15.365 84.480 2.825 84.480 2.825 85.060 15.365 85.060 15.365 87.040 17.670 87.040 17.670 87.240 18.050 87.240 18.050 86.460 17.670 86.460 17.670 86.660 15.945 86.660 15.945 83.760 ;
    LAYER met3 ;
      RECT 9.515 109.860 10.860 110.240 ;
      POLYGON 4.935 109.180 4.935 111.440 2.965 111.440 2.965 113.790 5.315 113.790 5.315 109.560 8.535 109.560 8.535 109.180 ;
      POLYGON 8.835 109.180 8.835 109.860 7.190 109.860 7.190 110.240 9.215 110.240 9.215 109.560 10.295 109.560 10.295 109.180 ;
      POLYGON 11.955 109.180 11.955 109.560 12.735 109.560 12.735 113.790 15.085 113.790 15.085 111.440 13.115 111.440 13.115 109.180 ;
    LAYER met4 ;
      RECT 9.515 109.180 12.735 109.560 ;
      POLYGON 2.965 111.850 2.965 112.425 0.380 112.425 0.380 112.225 0.000 112.225 0.000 113.005 0.380 113.005 0.380 112.805 2.965 112.805 2.965 113.380 4.905 113.380 4.905 111.850 ;
      POLYGON 7.755 109.180 7.755 109.560 8.835 109.560 8.835 110.240 10.295 110.240 10.295 109.860 9.215 109.860 9.215 109.180 ;
      POLYGON 13.145 111.850 13.145 113.380 15.085 113.380 15.085 112.805 17.670 112.805 17.670 113.005 18.050 113.005 18.050 112.225 17.670 112.225 17.670 112.425 15.085 112.425 15.085 111.850 ;
  END
END driver

END LIBRARY
