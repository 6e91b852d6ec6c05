VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sky130_tallrow__sdffr_1
  CLASS CORE ;
  FOREIGN sky130_tallrow__sdffr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 7.820 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 1.975 3.135 2.265 3.365 ;
        RECT 4.375 3.135 4.665 3.365 ;
        RECT 2.005 2.960 2.235 3.135 ;
        RECT 4.405 2.960 4.635 3.135 ;
        RECT 0.000 2.480 7.820 2.960 ;
        RECT 2.465 2.305 2.695 2.480 ;
        RECT 3.485 2.305 3.715 2.480 ;
        RECT 2.435 2.075 2.725 2.305 ;
        RECT 3.455 2.075 3.745 2.305 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.010 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.820 1.305 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.135 7.820 5.440 ;
    END
  END VNB
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER met1 ;
        RECT 3.155 4.355 4.435 4.585 ;
        RECT 3.200 4.045 3.340 4.355 ;
        RECT 2.205 3.815 3.385 4.045 ;
    END
  END SCE
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met1 ;
        RECT 2.665 4.285 2.955 4.585 ;
    END
  END D
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met1 ;
        RECT 3.685 3.815 3.975 4.115 ;
    END
  END SCD
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER met2 ;
        RECT 2.650 1.040 2.970 1.100 ;
        RECT 6.100 1.040 6.420 1.100 ;
        RECT 2.650 0.900 6.420 1.040 ;
        RECT 2.650 0.840 2.970 0.900 ;
        RECT 6.100 0.840 6.420 0.900 ;
    END
  END RESET_B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met1 ;
        RECT 6.575 4.285 6.865 4.585 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.252000 ;
    PORT
      LAYER met1 ;
        RECT 5.425 4.795 5.715 5.025 ;
        RECT 5.500 3.365 5.640 4.795 ;
        RECT 5.425 3.135 5.715 3.365 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 7.820 5.525 ;
        RECT 1.575 4.635 1.745 5.185 ;
        RECT 2.035 4.855 2.205 5.355 ;
        RECT 2.955 4.855 3.125 5.185 ;
        RECT 3.515 4.635 3.685 5.185 ;
        RECT 4.435 4.855 4.605 5.355 ;
        RECT 4.895 4.635 5.065 5.185 ;
        RECT 5.485 4.825 5.655 5.185 ;
        RECT 5.945 4.855 6.115 5.355 ;
        RECT 6.405 4.825 6.575 5.185 ;
        RECT 0.195 0.255 0.365 4.555 ;
        RECT 1.575 4.305 2.435 4.635 ;
        RECT 2.735 4.555 2.905 4.635 ;
        RECT 2.725 4.385 2.905 4.555 ;
        RECT 2.735 4.305 2.905 4.385 ;
        RECT 3.185 4.305 3.685 4.635 ;
        RECT 4.205 4.305 4.375 4.635 ;
        RECT 4.895 4.305 5.360 4.635 ;
        RECT 6.175 4.305 6.805 4.635 ;
        RECT 3.185 4.095 3.355 4.305 ;
        RECT 1.785 3.765 2.435 4.095 ;
        RECT 2.955 3.765 3.355 4.095 ;
        RECT 3.725 4.015 3.895 4.095 ;
        RECT 3.725 3.845 3.915 4.015 ;
        RECT 3.725 3.765 3.895 3.845 ;
        RECT 4.205 3.765 4.375 4.095 ;
        RECT 4.665 3.765 6.575 4.095 ;
        RECT 1.575 2.975 1.745 3.335 ;
        RECT 2.035 2.975 2.205 3.335 ;
        RECT 2.955 2.975 3.125 3.765 ;
        RECT 3.515 2.975 3.685 3.305 ;
        RECT 4.435 2.975 4.605 3.335 ;
        RECT 4.895 2.805 5.065 3.335 ;
        RECT 5.485 2.975 5.655 3.335 ;
        RECT 5.945 2.805 6.115 3.305 ;
        RECT 6.405 2.975 6.575 3.765 ;
        RECT 1.115 2.635 5.065 2.805 ;
        RECT 5.375 2.635 7.820 2.805 ;
        RECT 1.115 1.675 1.285 2.635 ;
        RECT 1.575 2.105 1.745 2.465 ;
        RECT 2.035 2.105 2.205 2.465 ;
        RECT 2.495 2.105 2.665 2.465 ;
        RECT 2.955 2.105 3.125 2.465 ;
        RECT 3.515 2.105 3.685 2.465 ;
        RECT 3.975 1.675 4.145 2.465 ;
        RECT 1.115 1.345 1.515 1.675 ;
        RECT 1.805 1.345 1.975 1.675 ;
        RECT 2.265 1.345 4.145 1.675 ;
        RECT 4.435 1.675 4.605 2.635 ;
        RECT 4.895 2.105 5.065 2.465 ;
        RECT 5.945 2.135 6.115 2.635 ;
        RECT 6.405 1.675 6.575 2.465 ;
        RECT 6.865 2.135 7.035 2.635 ;
        RECT 4.435 1.345 4.835 1.675 ;
        RECT 5.715 1.345 7.495 1.675 ;
        RECT 1.335 1.055 1.505 1.135 ;
        RECT 1.335 0.885 1.515 1.055 ;
        RECT 1.335 0.805 1.505 0.885 ;
        RECT 1.805 0.805 2.435 1.135 ;
        RECT 2.705 1.055 2.875 1.135 ;
        RECT 2.705 0.885 2.895 1.055 ;
        RECT 2.705 0.805 2.875 0.885 ;
        RECT 3.185 0.805 3.355 1.135 ;
        RECT 1.575 0.255 1.745 0.615 ;
        RECT 2.955 0.085 3.125 0.585 ;
        RECT 3.975 0.255 4.145 1.345 ;
        RECT 4.665 1.135 4.835 1.345 ;
        RECT 4.645 0.885 4.835 1.135 ;
        RECT 4.645 0.805 4.815 0.885 ;
        RECT 5.190 0.805 5.360 1.135 ;
        RECT 6.165 1.055 6.335 1.135 ;
        RECT 6.645 1.055 6.815 1.135 ;
        RECT 6.165 0.885 6.345 1.055 ;
        RECT 6.635 0.885 6.815 1.055 ;
        RECT 6.165 0.805 6.335 0.885 ;
        RECT 6.645 0.805 6.815 0.885 ;
        RECT 4.895 0.255 5.065 0.615 ;
        RECT 5.945 0.085 6.115 0.585 ;
        RECT 7.325 0.255 7.495 1.345 ;
        RECT 0.000 -0.085 7.820 0.085 ;
      LAYER met1 ;
        RECT 0.165 4.795 3.745 5.025 ;
        RECT 4.835 4.795 5.125 5.025 ;
        RECT 5.915 4.795 6.635 5.025 ;
        RECT 0.210 4.585 0.350 4.795 ;
        RECT 0.135 4.355 0.425 4.585 ;
        RECT 1.515 4.355 1.805 4.585 ;
        RECT 1.590 3.660 1.730 4.355 ;
        RECT 4.145 3.815 4.435 4.045 ;
        RECT 4.220 3.660 4.360 3.815 ;
        RECT 1.590 3.520 4.360 3.660 ;
        RECT 1.590 3.365 1.730 3.520 ;
        RECT 4.910 3.365 5.050 4.795 ;
        RECT 5.960 4.045 6.100 4.795 ;
        RECT 5.885 3.815 6.175 4.045 ;
        RECT 1.515 3.135 1.805 3.365 ;
        RECT 4.835 3.135 5.125 3.365 ;
        RECT 0.855 2.075 1.805 2.305 ;
        RECT 0.900 0.645 1.040 2.075 ;
        RECT 1.955 2.070 2.285 2.330 ;
        RECT 2.875 2.070 3.205 2.330 ;
        RECT 4.835 2.075 5.915 2.305 ;
        RECT 1.820 1.780 5.345 1.920 ;
        RECT 1.820 1.625 1.960 1.780 ;
        RECT 1.745 1.395 2.035 1.625 ;
        RECT 2.235 1.395 4.895 1.625 ;
        RECT 1.820 1.085 1.960 1.395 ;
        RECT 2.280 1.085 2.420 1.395 ;
        RECT 2.680 1.085 2.940 1.135 ;
        RECT 5.205 1.085 5.345 1.780 ;
        RECT 1.285 0.855 2.005 1.085 ;
        RECT 2.205 0.855 2.495 1.085 ;
        RECT 2.665 0.855 2.955 1.085 ;
        RECT 3.125 0.855 3.415 1.085 ;
        RECT 5.130 0.855 5.420 1.085 ;
        RECT 2.680 0.805 2.940 0.855 ;
        RECT 3.200 0.645 3.340 0.855 ;
        RECT 5.730 0.645 5.870 2.075 ;
        RECT 6.130 1.085 6.390 1.135 ;
        RECT 6.115 0.855 6.405 1.085 ;
        RECT 6.575 0.855 6.865 1.085 ;
        RECT 6.130 0.805 6.390 0.855 ;
        RECT 6.650 0.645 6.790 0.855 ;
        RECT 0.855 0.415 3.385 0.645 ;
        RECT 4.835 0.415 6.835 0.645 ;
      LAYER met2 ;
        RECT 1.960 2.270 2.280 2.330 ;
        RECT 2.880 2.270 3.200 2.330 ;
        RECT 1.960 2.130 3.200 2.270 ;
        RECT 1.960 2.070 2.280 2.130 ;
        RECT 2.880 2.070 3.200 2.130 ;
  END
END sky130_tallrow__sdffr_1
END LIBRARY
