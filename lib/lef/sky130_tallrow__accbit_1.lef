VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sky130_tallrow__accbit_1
  CLASS CORE ;
  FOREIGN sky130_tallrow__accbit_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.120 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.120 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 10.120 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 1.055 3.135 1.345 3.365 ;
        RECT 2.895 3.135 3.185 3.365 ;
        RECT 1.085 2.960 1.315 3.135 ;
        RECT 2.925 2.960 3.155 3.135 ;
        RECT 0.000 2.480 10.120 2.960 ;
        RECT 2.005 2.305 2.235 2.480 ;
        RECT 1.975 2.075 2.265 2.305 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 10.310 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.120 1.305 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.135 10.120 5.440 ;
    END
  END VNB
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER met1 ;
        RECT 1.085 4.355 2.955 4.585 ;
        RECT 1.130 4.045 1.270 4.355 ;
        RECT 1.055 3.815 1.345 4.045 ;
    END
  END SCE
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 4.695 4.305 4.865 4.635 ;
    END
  END CLK
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 2.035 4.305 2.435 4.635 ;
    END
  END SCD
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.252000 ;
    PORT
      LAYER met1 ;
        RECT 3.945 4.795 4.435 5.025 ;
        RECT 4.250 3.365 4.390 4.795 ;
        RECT 3.945 3.135 4.435 3.365 ;
    END
  END Q
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER li1 ;
        RECT 7.065 1.595 7.235 1.675 ;
        RECT 7.965 1.595 8.135 1.615 ;
        RECT 8.405 1.595 8.575 1.675 ;
        RECT 7.065 1.425 8.575 1.595 ;
        RECT 7.065 1.345 7.235 1.425 ;
        RECT 8.405 1.345 8.575 1.425 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER li1 ;
        RECT 7.945 3.925 9.585 4.095 ;
        RECT 7.945 3.845 8.135 3.925 ;
        RECT 7.945 3.765 8.115 3.845 ;
        RECT 9.415 3.765 9.585 3.925 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.378000 ;
    PORT
      LAYER li1 ;
        RECT 6.495 4.555 6.665 4.635 ;
        RECT 7.485 4.555 7.655 4.635 ;
        RECT 6.495 4.385 7.655 4.555 ;
        RECT 6.495 4.305 6.665 4.385 ;
        RECT 7.045 3.825 7.215 4.385 ;
        RECT 7.485 4.305 7.655 4.385 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.310800 ;
    PORT
      LAYER li1 ;
        RECT 9.185 1.275 9.355 2.465 ;
        RECT 9.185 1.105 9.515 1.275 ;
        RECT 9.185 0.255 9.355 1.105 ;
    END
  END COUT
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 10.120 5.525 ;
        RECT 0.655 4.635 0.825 5.185 ;
        RECT 1.115 4.855 1.285 5.355 ;
        RECT 2.035 4.825 2.205 5.185 ;
        RECT 2.955 4.855 3.125 5.355 ;
        RECT 3.415 4.635 3.585 5.185 ;
        RECT 4.005 5.015 4.175 5.185 ;
        RECT 3.825 4.845 4.175 5.015 ;
        RECT 4.465 4.855 4.635 5.355 ;
        RECT 4.005 4.825 4.175 4.845 ;
        RECT 4.925 4.825 5.095 5.185 ;
        RECT 0.195 0.255 0.365 4.555 ;
        RECT 0.655 4.305 1.515 4.635 ;
        RECT 2.735 4.555 2.905 4.635 ;
        RECT 2.725 4.385 2.905 4.555 ;
        RECT 2.735 4.305 2.905 4.385 ;
        RECT 3.415 4.305 3.880 4.635 ;
        RECT 1.105 4.015 1.275 4.095 ;
        RECT 1.105 3.845 1.285 4.015 ;
        RECT 1.105 3.765 1.275 3.845 ;
        RECT 1.575 3.765 2.205 4.095 ;
        RECT 2.495 3.765 2.895 4.095 ;
        RECT 3.185 3.765 5.095 4.095 ;
        RECT 0.655 2.975 0.825 3.335 ;
        RECT 1.115 2.975 1.285 3.335 ;
        RECT 1.575 3.165 1.745 3.765 ;
        RECT 2.035 2.975 2.205 3.335 ;
        RECT 2.955 2.975 3.125 3.335 ;
        RECT 3.415 2.805 3.585 3.335 ;
        RECT 4.005 2.975 4.175 3.335 ;
        RECT 4.465 2.805 4.635 3.305 ;
        RECT 4.925 2.975 5.095 3.765 ;
        RECT 5.715 2.975 5.885 5.185 ;
        RECT 6.265 4.855 6.435 5.355 ;
        RECT 6.725 4.855 6.895 5.185 ;
        RECT 7.255 4.855 7.425 5.355 ;
        RECT 8.655 4.490 8.825 5.185 ;
        RECT 9.185 4.855 9.355 5.185 ;
        RECT 9.645 4.855 9.815 5.355 ;
        RECT 6.055 3.765 6.225 4.095 ;
        RECT 6.265 2.805 6.435 3.305 ;
        RECT 6.725 2.975 6.895 3.305 ;
        RECT 7.255 2.805 7.425 3.305 ;
        RECT 8.655 2.975 8.825 3.670 ;
        RECT 9.185 2.975 9.355 3.305 ;
        RECT 9.645 2.805 9.815 3.305 ;
        RECT 0.655 2.635 4.175 2.805 ;
        RECT 4.455 2.635 10.120 2.805 ;
        RECT 0.655 1.675 0.825 2.635 ;
        RECT 1.115 2.105 1.285 2.465 ;
        RECT 2.035 2.105 2.205 2.465 ;
        RECT 2.495 1.675 2.665 2.465 ;
        RECT 2.955 2.135 3.125 2.465 ;
        RECT 3.415 2.105 3.585 2.465 ;
        RECT 4.005 1.675 4.175 2.635 ;
        RECT 4.465 2.135 4.635 2.635 ;
        RECT 4.925 2.105 5.095 2.465 ;
        RECT 6.265 2.135 6.435 2.465 ;
        RECT 0.655 1.345 1.055 1.675 ;
        RECT 1.345 1.345 1.515 1.675 ;
        RECT 1.805 1.345 2.895 1.675 ;
        RECT 0.875 1.055 1.045 1.135 ;
        RECT 0.875 0.885 1.055 1.055 ;
        RECT 0.875 0.805 1.045 0.885 ;
        RECT 1.345 0.805 1.975 1.135 ;
        RECT 2.265 0.805 2.435 1.135 ;
        RECT 2.725 0.885 2.895 1.345 ;
        RECT 3.185 1.345 4.175 1.675 ;
        RECT 4.465 1.345 4.865 1.675 ;
        RECT 3.185 1.135 3.355 1.345 ;
        RECT 3.165 0.885 3.355 1.135 ;
        RECT 3.165 0.805 3.335 0.885 ;
        RECT 3.710 0.805 3.880 1.135 ;
        RECT 4.235 0.805 5.095 1.135 ;
        RECT 1.115 0.255 1.285 0.615 ;
        RECT 2.035 0.085 2.205 0.585 ;
        RECT 2.495 0.255 2.665 0.585 ;
        RECT 2.955 0.255 3.125 0.615 ;
        RECT 3.415 0.255 3.585 0.615 ;
        RECT 4.465 0.085 4.635 0.585 ;
        RECT 4.925 0.255 5.095 0.805 ;
        RECT 6.725 1.055 6.895 2.465 ;
        RECT 7.715 2.135 7.885 2.635 ;
        RECT 8.175 2.135 8.345 2.465 ;
        RECT 8.655 2.135 8.825 2.635 ;
        RECT 8.845 1.055 9.015 1.135 ;
        RECT 6.725 0.885 9.015 1.055 ;
        RECT 6.265 0.255 6.435 0.585 ;
        RECT 6.725 0.255 6.895 0.885 ;
        RECT 8.845 0.805 9.015 0.885 ;
        RECT 7.715 0.085 7.885 0.585 ;
        RECT 8.175 0.255 8.345 0.585 ;
        RECT 8.655 0.085 8.825 0.585 ;
        RECT 0.000 -0.085 10.120 0.085 ;
      LAYER met1 ;
        RECT 0.165 4.795 3.385 5.025 ;
        RECT 4.865 4.795 5.155 5.025 ;
        RECT 6.665 4.830 9.415 5.060 ;
        RECT 0.210 4.585 0.350 4.795 ;
        RECT 0.135 4.355 0.425 4.585 ;
        RECT 0.595 4.355 0.885 4.585 ;
        RECT 0.670 3.660 0.810 4.355 ;
        RECT 3.200 4.045 3.340 4.795 ;
        RECT 3.650 4.355 3.940 4.585 ;
        RECT 1.545 3.815 2.725 4.045 ;
        RECT 2.925 3.815 3.385 4.045 ;
        RECT 1.590 3.660 1.730 3.815 ;
        RECT 2.970 3.660 3.110 3.815 ;
        RECT 3.725 3.660 3.865 4.355 ;
        RECT 4.940 4.045 5.080 4.795 ;
        RECT 8.595 4.540 8.885 4.690 ;
        RECT 6.070 4.460 8.885 4.540 ;
        RECT 6.070 4.400 8.810 4.460 ;
        RECT 6.070 4.075 6.210 4.400 ;
        RECT 4.865 3.815 5.155 4.045 ;
        RECT 6.025 3.785 6.255 4.075 ;
        RECT 8.670 3.700 8.810 4.400 ;
        RECT 0.670 3.520 1.730 3.660 ;
        RECT 2.510 3.520 3.110 3.660 ;
        RECT 3.430 3.520 3.865 3.660 ;
        RECT 0.670 3.365 0.810 3.520 ;
        RECT 0.595 3.135 0.885 3.365 ;
        RECT 1.485 3.100 1.835 3.380 ;
        RECT 2.510 3.365 2.650 3.520 ;
        RECT 3.430 3.365 3.570 3.520 ;
        RECT 8.595 3.470 8.885 3.700 ;
        RECT 1.975 3.135 2.695 3.365 ;
        RECT 3.355 3.135 3.645 3.365 ;
        RECT 5.625 3.100 5.975 3.380 ;
        RECT 6.665 3.100 9.415 3.330 ;
        RECT 0.395 2.075 1.345 2.305 ;
        RECT 3.355 2.075 4.435 2.305 ;
        RECT 4.865 2.075 5.155 2.305 ;
        RECT 6.205 2.110 8.405 2.340 ;
        RECT 0.440 0.645 0.580 2.075 ;
        RECT 1.360 1.780 3.865 1.920 ;
        RECT 1.360 1.625 1.500 1.780 ;
        RECT 1.285 1.395 1.575 1.625 ;
        RECT 1.775 1.395 3.415 1.625 ;
        RECT 1.360 1.085 1.500 1.395 ;
        RECT 1.820 1.085 1.960 1.395 ;
        RECT 3.725 1.085 3.865 1.780 ;
        RECT 4.250 1.625 4.390 2.075 ;
        RECT 4.205 1.395 4.695 1.625 ;
        RECT 0.825 0.855 1.545 1.085 ;
        RECT 1.745 0.855 2.035 1.085 ;
        RECT 2.205 0.855 2.495 1.085 ;
        RECT 2.665 0.855 2.955 1.085 ;
        RECT 3.650 0.855 3.940 1.085 ;
        RECT 2.280 0.645 2.420 0.855 ;
        RECT 2.740 0.645 2.880 0.855 ;
        RECT 4.480 0.645 4.620 1.395 ;
        RECT 4.940 1.085 5.080 2.075 ;
        RECT 4.865 0.855 5.155 1.085 ;
        RECT 4.940 0.645 5.080 0.855 ;
        RECT 0.395 0.415 2.465 0.645 ;
        RECT 2.695 0.415 3.185 0.645 ;
        RECT 3.355 0.415 4.665 0.645 ;
        RECT 4.865 0.415 5.155 0.645 ;
        RECT 6.205 0.380 8.405 0.610 ;
      LAYER met2 ;
        RECT 1.500 3.310 1.820 3.370 ;
        RECT 5.640 3.310 5.960 3.370 ;
        RECT 1.500 3.170 5.960 3.310 ;
        RECT 1.500 3.110 1.820 3.170 ;
        RECT 5.640 3.110 5.960 3.170 ;
  END
END sky130_tallrow__accbit_1
END LIBRARY
