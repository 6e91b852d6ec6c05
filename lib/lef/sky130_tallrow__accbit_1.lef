VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sky130_tallrow__accbit_1
  CLASS CORE ;
  FOREIGN sky130_tallrow__accbit_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.580 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.580 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 10.580 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 1.055 3.135 1.345 3.365 ;
        RECT 3.355 3.135 3.645 3.365 ;
        RECT 1.085 2.960 1.315 3.135 ;
        RECT 3.385 2.960 3.615 3.135 ;
        RECT 0.000 2.480 10.580 2.960 ;
        RECT 2.465 2.305 2.695 2.480 ;
        RECT 2.435 2.075 2.725 2.305 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 10.770 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.580 1.305 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.135 10.580 5.440 ;
    END
  END VNB
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER met1 ;
        RECT 2.235 4.355 3.415 4.585 ;
        RECT 2.280 4.045 2.420 4.355 ;
        RECT 1.285 3.815 2.465 4.045 ;
    END
  END SCE
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met1 ;
        RECT 2.665 3.815 2.955 4.115 ;
    END
  END SCD
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met1 ;
        RECT 5.555 4.285 5.845 4.585 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.252000 ;
    PORT
      LAYER met1 ;
        RECT 4.405 4.795 4.695 5.025 ;
        RECT 4.480 3.365 4.620 4.795 ;
        RECT 4.405 3.135 4.695 3.365 ;
    END
  END Q
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER li1 ;
        RECT 7.525 1.595 7.695 1.675 ;
        RECT 8.425 1.595 8.595 1.615 ;
        RECT 8.865 1.595 9.035 1.675 ;
        RECT 7.525 1.425 9.035 1.595 ;
        RECT 7.525 1.345 7.695 1.425 ;
        RECT 8.865 1.345 9.035 1.425 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER li1 ;
        RECT 8.405 3.925 10.045 4.095 ;
        RECT 8.405 3.845 8.595 3.925 ;
        RECT 8.405 3.765 8.575 3.845 ;
        RECT 9.875 3.765 10.045 3.925 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.378000 ;
    PORT
      LAYER li1 ;
        RECT 6.955 4.555 7.125 4.635 ;
        RECT 7.945 4.555 8.115 4.635 ;
        RECT 6.955 4.385 8.115 4.555 ;
        RECT 6.955 4.305 7.125 4.385 ;
        RECT 7.505 3.825 7.675 4.385 ;
        RECT 7.945 4.305 8.115 4.385 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.310800 ;
    PORT
      LAYER li1 ;
        RECT 9.645 1.275 9.815 2.465 ;
        RECT 9.645 1.105 9.975 1.275 ;
        RECT 9.645 0.255 9.815 1.105 ;
    END
  END COUT
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 10.580 5.525 ;
        RECT 0.655 4.635 0.825 5.185 ;
        RECT 1.115 4.855 1.285 5.355 ;
        RECT 2.035 4.855 2.205 5.185 ;
        RECT 2.495 4.635 2.665 5.185 ;
        RECT 3.415 4.855 3.585 5.355 ;
        RECT 3.875 4.635 4.045 5.185 ;
        RECT 4.465 5.015 4.635 5.185 ;
        RECT 4.285 4.845 4.635 5.015 ;
        RECT 4.925 4.855 5.095 5.355 ;
        RECT 4.465 4.825 4.635 4.845 ;
        RECT 5.385 4.825 5.555 5.185 ;
        RECT 0.195 0.255 0.365 4.555 ;
        RECT 0.655 4.305 1.515 4.635 ;
        RECT 1.815 4.555 1.985 4.635 ;
        RECT 1.805 4.385 1.985 4.555 ;
        RECT 1.815 4.305 1.985 4.385 ;
        RECT 2.265 4.305 2.665 4.635 ;
        RECT 3.185 4.305 3.355 4.635 ;
        RECT 3.875 4.305 4.340 4.635 ;
        RECT 5.155 4.305 5.785 4.635 ;
        RECT 2.265 4.095 2.435 4.305 ;
        RECT 0.865 3.765 1.515 4.095 ;
        RECT 2.035 3.765 2.435 4.095 ;
        RECT 2.705 4.015 2.875 4.095 ;
        RECT 2.705 3.845 2.895 4.015 ;
        RECT 2.705 3.765 2.875 3.845 ;
        RECT 3.185 3.765 3.355 4.095 ;
        RECT 3.645 3.765 5.555 4.095 ;
        RECT 0.655 2.975 0.825 3.335 ;
        RECT 1.115 2.975 1.285 3.335 ;
        RECT 2.035 2.975 2.205 3.765 ;
        RECT 2.495 2.975 2.665 3.305 ;
        RECT 3.415 2.975 3.585 3.335 ;
        RECT 3.875 2.805 4.045 3.335 ;
        RECT 4.465 2.975 4.635 3.335 ;
        RECT 4.925 2.805 5.095 3.305 ;
        RECT 5.385 2.975 5.555 3.765 ;
        RECT 6.175 2.975 6.345 5.185 ;
        RECT 6.725 4.855 6.895 5.355 ;
        RECT 7.185 4.855 7.355 5.185 ;
        RECT 7.715 4.855 7.885 5.355 ;
        RECT 9.115 4.490 9.285 5.185 ;
        RECT 9.645 4.855 9.815 5.185 ;
        RECT 10.105 4.855 10.275 5.355 ;
        RECT 6.515 3.765 6.685 4.095 ;
        RECT 6.725 2.805 6.895 3.305 ;
        RECT 7.185 2.975 7.355 3.305 ;
        RECT 7.715 2.805 7.885 3.305 ;
        RECT 9.115 2.975 9.285 3.670 ;
        RECT 9.645 2.975 9.815 3.305 ;
        RECT 10.105 2.805 10.275 3.305 ;
        RECT 1.115 2.635 4.635 2.805 ;
        RECT 4.915 2.635 10.580 2.805 ;
        RECT 1.115 1.675 1.285 2.635 ;
        RECT 1.575 2.105 1.745 2.465 ;
        RECT 2.495 2.105 2.665 2.465 ;
        RECT 2.955 1.675 3.125 2.465 ;
        RECT 3.415 2.135 3.585 2.465 ;
        RECT 3.875 2.105 4.045 2.465 ;
        RECT 4.465 1.675 4.635 2.635 ;
        RECT 4.925 2.135 5.095 2.635 ;
        RECT 5.385 2.105 5.555 2.465 ;
        RECT 6.725 2.135 6.895 2.465 ;
        RECT 1.115 1.345 1.515 1.675 ;
        RECT 1.805 1.345 1.975 1.675 ;
        RECT 2.265 1.345 3.355 1.675 ;
        RECT 1.335 1.055 1.505 1.135 ;
        RECT 1.335 0.885 1.515 1.055 ;
        RECT 1.335 0.805 1.505 0.885 ;
        RECT 1.805 0.805 2.435 1.135 ;
        RECT 2.725 0.805 2.895 1.135 ;
        RECT 3.185 0.885 3.355 1.345 ;
        RECT 3.645 1.345 4.635 1.675 ;
        RECT 4.925 1.345 5.325 1.675 ;
        RECT 3.645 1.135 3.815 1.345 ;
        RECT 3.625 0.885 3.815 1.135 ;
        RECT 3.625 0.805 3.795 0.885 ;
        RECT 4.170 0.805 4.340 1.135 ;
        RECT 4.695 0.805 5.555 1.135 ;
        RECT 1.575 0.255 1.745 0.615 ;
        RECT 2.495 0.085 2.665 0.585 ;
        RECT 2.955 0.255 3.125 0.585 ;
        RECT 3.415 0.255 3.585 0.615 ;
        RECT 3.875 0.255 4.045 0.615 ;
        RECT 4.925 0.085 5.095 0.585 ;
        RECT 5.385 0.255 5.555 0.805 ;
        RECT 7.185 1.055 7.355 2.465 ;
        RECT 8.175 2.135 8.345 2.635 ;
        RECT 8.635 2.135 8.805 2.465 ;
        RECT 9.115 2.135 9.285 2.635 ;
        RECT 9.305 1.055 9.475 1.135 ;
        RECT 7.185 0.885 9.475 1.055 ;
        RECT 6.725 0.255 6.895 0.585 ;
        RECT 7.185 0.255 7.355 0.885 ;
        RECT 9.305 0.805 9.475 0.885 ;
        RECT 8.175 0.085 8.345 0.585 ;
        RECT 8.635 0.255 8.805 0.585 ;
        RECT 9.115 0.085 9.285 0.585 ;
        RECT 0.000 -0.085 10.580 0.085 ;
      LAYER met1 ;
        RECT 0.165 4.795 2.725 5.025 ;
        RECT 3.815 4.795 4.105 5.025 ;
        RECT 4.895 4.795 5.615 5.025 ;
        RECT 7.125 4.830 9.875 5.060 ;
        RECT 0.210 4.585 0.350 4.795 ;
        RECT 0.135 4.355 0.425 4.585 ;
        RECT 0.595 4.355 0.885 4.585 ;
        RECT 0.670 3.660 0.810 4.355 ;
        RECT 1.600 4.185 2.065 4.655 ;
        RECT 3.125 3.815 3.415 4.045 ;
        RECT 3.200 3.660 3.340 3.815 ;
        RECT 0.670 3.520 3.340 3.660 ;
        RECT 0.670 3.365 0.810 3.520 ;
        RECT 3.890 3.365 4.030 4.795 ;
        RECT 4.940 4.045 5.080 4.795 ;
        RECT 9.055 4.540 9.345 4.690 ;
        RECT 6.530 4.460 9.345 4.540 ;
        RECT 6.530 4.400 9.270 4.460 ;
        RECT 6.530 4.075 6.670 4.400 ;
        RECT 4.865 3.815 5.155 4.045 ;
        RECT 6.485 3.785 6.715 4.075 ;
        RECT 9.130 3.700 9.270 4.400 ;
        RECT 9.055 3.470 9.345 3.700 ;
        RECT 0.595 3.135 0.885 3.365 ;
        RECT 3.815 3.135 4.105 3.365 ;
        RECT 6.085 3.100 6.435 3.380 ;
        RECT 7.125 3.100 9.875 3.330 ;
        RECT 0.855 2.075 1.805 2.305 ;
        RECT 3.815 2.075 4.895 2.305 ;
        RECT 5.325 2.075 5.615 2.305 ;
        RECT 6.665 2.110 8.865 2.340 ;
        RECT 0.900 0.645 1.040 2.075 ;
        RECT 1.820 1.780 4.325 1.920 ;
        RECT 1.820 1.625 1.960 1.780 ;
        RECT 1.745 1.395 2.035 1.625 ;
        RECT 2.235 1.395 3.875 1.625 ;
        RECT 1.820 1.085 1.960 1.395 ;
        RECT 2.280 1.085 2.420 1.395 ;
        RECT 4.185 1.085 4.325 1.780 ;
        RECT 4.710 1.625 4.850 2.075 ;
        RECT 4.665 1.395 5.155 1.625 ;
        RECT 1.285 0.855 2.005 1.085 ;
        RECT 2.205 0.855 2.495 1.085 ;
        RECT 2.665 0.855 2.955 1.085 ;
        RECT 3.125 0.855 3.415 1.085 ;
        RECT 4.110 0.855 4.400 1.085 ;
        RECT 2.740 0.645 2.880 0.855 ;
        RECT 3.200 0.645 3.340 0.855 ;
        RECT 4.940 0.645 5.080 1.395 ;
        RECT 5.400 1.085 5.540 2.075 ;
        RECT 5.325 0.855 5.615 1.085 ;
        RECT 5.400 0.645 5.540 0.855 ;
        RECT 0.855 0.415 2.925 0.645 ;
        RECT 3.155 0.415 3.645 0.645 ;
        RECT 3.815 0.415 5.125 0.645 ;
        RECT 5.325 0.415 5.615 0.645 ;
        RECT 6.665 0.380 8.865 0.610 ;
      LAYER met2 ;
        RECT 1.675 4.490 1.995 4.550 ;
        RECT 1.675 4.350 6.330 4.490 ;
        RECT 1.675 4.290 1.995 4.350 ;
        RECT 6.190 3.370 6.330 4.350 ;
        RECT 6.100 3.110 6.420 3.370 ;
  END
END sky130_tallrow__accbit_1
END LIBRARY
