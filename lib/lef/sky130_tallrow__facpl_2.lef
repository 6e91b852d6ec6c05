VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sky130_tallrow__facpl_2
  CLASS CORE ;
  FOREIGN sky130_tallrow__facpl_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.800 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.800 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 13.800 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 13.800 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 13.990 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 13.800 1.305 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.135 13.800 5.440 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    ANTENNADIFFAREA 0.260400 ;
    PORT
      LAYER met1 ;
        RECT 0.595 4.660 0.885 4.705 ;
        RECT 4.735 4.660 5.025 4.705 ;
        RECT 0.595 4.520 5.025 4.660 ;
        RECT 0.595 4.475 0.885 4.520 ;
        RECT 4.735 4.475 5.025 4.520 ;
        RECT 2.510 1.850 6.330 1.990 ;
        RECT 1.975 1.650 2.265 1.695 ;
        RECT 2.510 1.650 2.650 1.850 ;
        RECT 1.975 1.510 2.650 1.650 ;
        RECT 1.975 1.465 2.265 1.510 ;
        RECT 4.735 1.310 5.025 1.355 ;
        RECT 6.190 1.310 6.330 1.850 ;
        RECT 4.735 1.170 6.330 1.310 ;
        RECT 4.735 1.125 5.025 1.170 ;
        RECT 1.055 0.920 1.345 0.965 ;
        RECT 1.975 0.920 2.265 0.965 ;
        RECT 1.055 0.780 2.265 0.920 ;
        RECT 1.055 0.735 1.345 0.780 ;
        RECT 1.975 0.735 2.265 0.780 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.630000 ;
    ANTENNADIFFAREA 0.130200 ;
    PORT
      LAYER li1 ;
        RECT 3.875 1.155 4.505 1.325 ;
        RECT 3.875 0.595 4.045 1.155 ;
        RECT 3.785 0.425 4.135 0.595 ;
        RECT 3.875 0.255 4.045 0.425 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met1 ;
        RECT 0.595 3.930 0.885 3.975 ;
        RECT 5.655 3.930 5.945 3.975 ;
        RECT 0.595 3.790 5.945 3.930 ;
        RECT 0.595 3.745 0.885 3.790 ;
        RECT 5.655 3.745 5.945 3.790 ;
        RECT 0.595 1.465 0.885 1.695 ;
        RECT 5.655 1.650 5.945 1.695 ;
        RECT 2.970 1.510 5.945 1.650 ;
        RECT 0.670 1.310 0.810 1.465 ;
        RECT 2.970 1.310 3.110 1.510 ;
        RECT 5.655 1.465 5.945 1.510 ;
        RECT 0.670 1.170 3.110 1.310 ;
    END
  END CIN
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER met1 ;
        RECT 12.095 5.000 12.385 5.045 ;
        RECT 13.015 5.000 13.305 5.045 ;
        RECT 12.095 4.860 13.305 5.000 ;
        RECT 12.095 4.815 12.385 4.860 ;
        RECT 13.015 4.815 13.305 4.860 ;
        RECT 13.090 3.635 13.230 4.815 ;
        RECT 12.095 3.590 12.385 3.635 ;
        RECT 13.015 3.590 13.305 3.635 ;
        RECT 12.095 3.450 13.305 3.590 ;
        RECT 12.095 3.405 12.385 3.450 ;
        RECT 13.015 3.405 13.305 3.450 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER met1 ;
        RECT 12.095 1.990 12.385 2.035 ;
        RECT 13.015 1.990 13.305 2.035 ;
        RECT 12.095 1.850 13.305 1.990 ;
        RECT 12.095 1.805 12.385 1.850 ;
        RECT 13.015 1.805 13.305 1.850 ;
        RECT 13.090 0.625 13.230 1.805 ;
        RECT 12.095 0.580 12.385 0.625 ;
        RECT 13.015 0.580 13.305 0.625 ;
        RECT 12.095 0.440 13.305 0.580 ;
        RECT 12.095 0.395 12.385 0.440 ;
        RECT 13.015 0.395 13.305 0.440 ;
    END
  END COUT
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 13.800 5.525 ;
        RECT 0.195 4.845 0.365 5.185 ;
        RECT 0.655 4.855 0.825 5.355 ;
        RECT 1.115 5.015 1.285 5.185 ;
        RECT 1.115 4.845 1.745 5.015 ;
        RECT 2.035 4.855 2.205 5.355 ;
        RECT 0.655 4.535 0.825 4.675 ;
        RECT 1.115 4.535 1.285 4.675 ;
        RECT 0.655 4.365 1.285 4.535 ;
        RECT 0.655 4.115 0.825 4.365 ;
        RECT 1.115 4.115 1.285 4.365 ;
        RECT 1.575 3.945 1.745 4.845 ;
        RECT 0.195 3.775 0.825 3.945 ;
        RECT 1.115 3.775 1.745 3.945 ;
        RECT 0.195 2.975 0.365 3.605 ;
        RECT 0.655 2.805 0.825 3.605 ;
        RECT 1.115 2.975 1.285 3.775 ;
        RECT 2.495 3.605 2.665 5.185 ;
        RECT 3.415 4.675 3.585 5.185 ;
        RECT 3.875 4.845 4.045 5.185 ;
        RECT 4.335 4.845 4.505 5.185 ;
        RECT 4.795 5.015 4.965 5.185 ;
        RECT 4.705 4.845 5.055 5.015 ;
        RECT 3.415 4.505 4.045 4.675 ;
        RECT 4.795 4.505 4.965 4.845 ;
        RECT 3.875 4.285 4.045 4.505 ;
        RECT 5.255 4.285 5.425 5.185 ;
        RECT 5.715 4.845 5.885 5.185 ;
        RECT 5.625 4.505 5.975 4.675 ;
        RECT 6.175 4.505 6.345 5.185 ;
        RECT 3.875 4.115 5.425 4.285 ;
        RECT 5.715 3.945 5.885 4.505 ;
        RECT 6.635 4.285 6.805 5.185 ;
        RECT 7.095 4.505 7.265 5.185 ;
        RECT 12.155 5.015 12.325 5.185 ;
        RECT 10.315 4.845 10.945 5.015 ;
        RECT 12.065 4.845 12.415 5.015 ;
        RECT 12.615 4.855 12.785 5.355 ;
        RECT 13.075 4.845 13.245 5.185 ;
        RECT 6.635 4.115 7.725 4.285 ;
        RECT 10.315 4.115 11.405 4.285 ;
        RECT 12.155 4.115 12.785 4.285 ;
        RECT 5.715 3.775 7.265 3.945 ;
        RECT 2.035 2.805 2.205 3.605 ;
        RECT 2.495 3.435 4.965 3.605 ;
        RECT 2.495 2.975 2.665 3.435 ;
        RECT 5.255 3.265 5.425 3.605 ;
        RECT 5.255 3.095 6.805 3.265 ;
        RECT 10.315 2.975 10.485 4.115 ;
        RECT 10.775 2.805 10.945 3.605 ;
        RECT 11.235 2.975 11.405 3.605 ;
        RECT 12.155 2.975 12.325 3.645 ;
        RECT 12.615 2.805 12.785 3.645 ;
        RECT 13.075 2.975 13.245 3.645 ;
        RECT 0.000 2.635 13.800 2.805 ;
        RECT 0.195 1.835 0.365 2.465 ;
        RECT 0.655 1.835 0.825 2.635 ;
        RECT 1.115 1.665 1.285 2.465 ;
        RECT 2.035 1.835 2.205 2.635 ;
        RECT 0.195 1.495 0.825 1.665 ;
        RECT 1.115 1.495 1.745 1.665 ;
        RECT 0.655 1.075 0.825 1.325 ;
        RECT 1.115 1.075 1.285 1.325 ;
        RECT 0.655 0.905 1.285 1.075 ;
        RECT 0.655 0.765 0.825 0.905 ;
        RECT 1.115 0.765 1.285 0.905 ;
        RECT 1.575 0.595 1.745 1.495 ;
        RECT 2.035 0.765 2.205 1.665 ;
        RECT 0.195 0.255 0.365 0.595 ;
        RECT 0.655 0.085 0.825 0.585 ;
        RECT 1.115 0.425 1.745 0.595 ;
        RECT 1.115 0.255 1.285 0.425 ;
        RECT 2.035 0.085 2.205 0.585 ;
        RECT 2.495 0.255 2.665 2.465 ;
        RECT 2.955 2.175 9.565 2.345 ;
        RECT 2.955 0.425 3.125 2.175 ;
        RECT 3.415 1.835 8.645 2.005 ;
        RECT 3.415 1.155 3.585 1.835 ;
        RECT 5.255 1.325 5.425 1.835 ;
        RECT 5.715 1.495 10.025 1.665 ;
        RECT 10.315 1.325 10.485 2.465 ;
        RECT 10.775 1.835 10.945 2.635 ;
        RECT 11.235 1.835 11.405 2.465 ;
        RECT 12.155 1.795 12.325 2.465 ;
        RECT 12.615 1.795 12.785 2.635 ;
        RECT 13.075 1.795 13.245 2.465 ;
        RECT 3.415 0.255 3.585 0.595 ;
        RECT 4.335 0.255 4.505 0.595 ;
        RECT 4.795 0.255 4.965 1.325 ;
        RECT 5.255 1.155 7.265 1.325 ;
        RECT 7.095 0.935 7.265 1.155 ;
        RECT 5.255 0.255 5.425 0.935 ;
        RECT 5.715 0.255 5.885 0.935 ;
        RECT 7.095 0.765 7.725 0.935 ;
        RECT 6.175 0.255 6.345 0.595 ;
        RECT 7.095 0.255 7.265 0.595 ;
        RECT 7.555 0.255 7.725 0.765 ;
        RECT 8.015 0.255 8.185 0.595 ;
        RECT 8.475 0.255 8.645 1.325 ;
        RECT 10.315 1.155 11.405 1.325 ;
        RECT 12.155 1.155 12.785 1.325 ;
        RECT 8.935 0.255 9.105 0.935 ;
        RECT 9.395 0.765 10.485 0.935 ;
        RECT 9.395 0.255 9.565 0.765 ;
        RECT 10.315 0.595 10.485 0.765 ;
        RECT 9.855 0.255 10.025 0.595 ;
        RECT 10.315 0.425 10.945 0.595 ;
        RECT 12.065 0.425 12.415 0.595 ;
        RECT 12.155 0.255 12.325 0.425 ;
        RECT 12.615 0.085 12.785 0.585 ;
        RECT 13.075 0.255 13.245 0.595 ;
        RECT 0.000 -0.085 13.800 0.085 ;
      LAYER met1 ;
        RECT 0.135 4.815 0.425 5.045 ;
        RECT 1.515 5.000 1.805 5.045 ;
        RECT 3.815 5.000 4.105 5.045 ;
        RECT 1.515 4.860 4.105 5.000 ;
        RECT 1.515 4.815 1.805 4.860 ;
        RECT 3.815 4.815 4.105 4.860 ;
        RECT 4.275 5.000 4.565 5.045 ;
        RECT 5.655 5.000 5.945 5.045 ;
        RECT 10.255 5.000 10.545 5.045 ;
        RECT 4.275 4.860 5.410 5.000 ;
        RECT 4.275 4.815 4.565 4.860 ;
        RECT 0.210 3.635 0.350 4.815 ;
        RECT 5.270 4.660 5.410 4.860 ;
        RECT 5.655 4.860 10.930 5.000 ;
        RECT 5.655 4.815 5.945 4.860 ;
        RECT 10.255 4.815 10.545 4.860 ;
        RECT 6.115 4.660 6.405 4.705 ;
        RECT 5.270 4.520 6.405 4.660 ;
        RECT 6.115 4.475 6.405 4.520 ;
        RECT 7.035 4.475 7.325 4.705 ;
        RECT 5.195 4.270 5.485 4.315 ;
        RECT 7.110 4.270 7.250 4.475 ;
        RECT 5.195 4.130 7.250 4.270 ;
        RECT 7.495 4.270 7.785 4.315 ;
        RECT 7.495 4.130 10.010 4.270 ;
        RECT 5.195 4.085 5.485 4.130 ;
        RECT 7.495 4.085 7.785 4.130 ;
        RECT 9.870 3.930 10.010 4.130 ;
        RECT 10.790 3.930 10.930 4.860 ;
        RECT 12.095 4.085 12.385 4.315 ;
        RECT 12.170 3.930 12.310 4.085 ;
        RECT 9.870 3.790 10.470 3.930 ;
        RECT 10.790 3.790 12.310 3.930 ;
        RECT 10.330 3.635 10.470 3.790 ;
        RECT 11.250 3.635 11.390 3.790 ;
        RECT 0.135 3.590 0.425 3.635 ;
        RECT 5.195 3.590 5.485 3.635 ;
        RECT 0.135 3.450 5.485 3.590 ;
        RECT 0.135 3.405 0.425 3.450 ;
        RECT 5.195 3.405 5.485 3.450 ;
        RECT 10.255 3.405 10.545 3.635 ;
        RECT 11.175 3.405 11.465 3.635 ;
        RECT 2.050 2.190 10.930 2.330 ;
        RECT 0.135 1.805 0.425 2.035 ;
        RECT 2.050 1.990 2.190 2.190 ;
        RECT 10.255 1.990 10.545 2.035 ;
        RECT 1.590 1.850 2.190 1.990 ;
        RECT 9.410 1.850 10.545 1.990 ;
        RECT 0.210 0.625 0.350 1.805 ;
        RECT 1.590 1.695 1.730 1.850 ;
        RECT 1.515 1.465 1.805 1.695 ;
        RECT 9.410 1.650 9.550 1.850 ;
        RECT 10.255 1.805 10.545 1.850 ;
        RECT 10.790 1.650 10.930 2.190 ;
        RECT 11.175 1.805 11.465 2.035 ;
        RECT 6.650 1.510 9.550 1.650 ;
        RECT 9.870 1.510 10.930 1.650 ;
        RECT 3.355 1.125 3.645 1.355 ;
        RECT 2.435 0.920 2.725 0.965 ;
        RECT 3.430 0.920 3.570 1.125 ;
        RECT 5.195 0.920 5.485 0.965 ;
        RECT 2.435 0.780 3.570 0.920 ;
        RECT 3.890 0.780 5.485 0.920 ;
        RECT 2.435 0.735 2.725 0.780 ;
        RECT 0.135 0.580 0.425 0.625 ;
        RECT 2.895 0.580 3.185 0.625 ;
        RECT 0.135 0.440 3.185 0.580 ;
        RECT 0.135 0.395 0.425 0.440 ;
        RECT 2.895 0.395 3.185 0.440 ;
        RECT 3.355 0.580 3.645 0.625 ;
        RECT 3.890 0.580 4.030 0.780 ;
        RECT 5.195 0.735 5.485 0.780 ;
        RECT 5.655 0.920 5.945 0.965 ;
        RECT 6.650 0.920 6.790 1.510 ;
        RECT 8.415 1.310 8.705 1.355 ;
        RECT 9.870 1.310 10.010 1.510 ;
        RECT 11.250 1.310 11.390 1.805 ;
        RECT 12.095 1.310 12.385 1.355 ;
        RECT 8.415 1.170 10.010 1.310 ;
        RECT 10.790 1.170 12.385 1.310 ;
        RECT 8.415 1.125 8.705 1.170 ;
        RECT 8.875 0.920 9.165 0.965 ;
        RECT 5.655 0.780 6.790 0.920 ;
        RECT 7.570 0.780 9.165 0.920 ;
        RECT 5.655 0.735 5.945 0.780 ;
        RECT 3.355 0.440 4.030 0.580 ;
        RECT 4.275 0.580 4.565 0.625 ;
        RECT 6.115 0.580 6.405 0.625 ;
        RECT 4.275 0.440 6.405 0.580 ;
        RECT 3.355 0.395 3.645 0.440 ;
        RECT 4.275 0.395 4.565 0.440 ;
        RECT 6.115 0.395 6.405 0.440 ;
        RECT 7.035 0.580 7.325 0.625 ;
        RECT 7.570 0.580 7.710 0.780 ;
        RECT 8.875 0.735 9.165 0.780 ;
        RECT 10.790 0.625 10.930 1.170 ;
        RECT 12.095 1.125 12.385 1.170 ;
        RECT 7.035 0.440 7.710 0.580 ;
        RECT 7.955 0.580 8.245 0.625 ;
        RECT 9.795 0.580 10.085 0.625 ;
        RECT 7.955 0.440 10.085 0.580 ;
        RECT 7.035 0.395 7.325 0.440 ;
        RECT 7.955 0.395 8.245 0.440 ;
        RECT 9.795 0.395 10.085 0.440 ;
        RECT 10.715 0.395 11.005 0.625 ;
  END
END sky130_tallrow__facpl_2
END LIBRARY
