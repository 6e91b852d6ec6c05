VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sky130_tallrow__sdff_2
  CLASS CORE ;
  FOREIGN sky130_tallrow__sdff_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 5.980 5.680 ;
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
        RECT 3.945 3.135 4.235 3.365 ;
        RECT 1.085 2.960 1.315 3.135 ;
        RECT 2.925 2.960 3.155 3.135 ;
        RECT 3.975 2.960 4.205 3.135 ;
        RECT 0.000 2.480 5.980 2.960 ;
        RECT 2.005 2.305 2.235 2.480 ;
        RECT 1.975 2.075 2.265 2.305 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.170 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 1.305 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.135 5.980 5.440 ;
    END
  END VNB
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 5.155 4.305 5.325 4.635 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.805 4.305 2.205 4.635 ;
    END
  END D
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 2.035 3.765 2.435 4.095 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER met1 ;
        RECT 1.315 4.355 2.725 4.585 ;
        RECT 1.360 4.045 1.500 4.355 ;
        RECT 1.285 3.815 1.575 4.045 ;
    END
  END SCE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260400 ;
    PORT
      LAYER met1 ;
        RECT 4.205 4.795 4.695 5.025 ;
        RECT 4.250 4.045 4.390 4.795 ;
        RECT 4.205 3.815 4.695 4.045 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 5.980 5.525 ;
        RECT 0.655 4.635 0.825 5.185 ;
        RECT 1.115 4.855 1.285 5.355 ;
        RECT 2.035 4.825 2.205 5.185 ;
        RECT 2.955 4.855 3.125 5.355 ;
        RECT 3.415 4.825 3.585 5.185 ;
        RECT 4.005 4.855 4.175 5.355 ;
        RECT 4.465 4.825 4.635 5.185 ;
        RECT 4.925 4.855 5.095 5.355 ;
        RECT 5.385 4.825 5.555 5.185 ;
        RECT 0.655 4.305 1.515 4.635 ;
        RECT 2.495 4.305 2.895 4.635 ;
        RECT 3.185 4.305 4.865 4.635 ;
        RECT 0.195 3.765 0.595 4.095 ;
        RECT 0.875 3.765 1.525 4.095 ;
        RECT 2.735 4.015 2.905 4.095 ;
        RECT 2.725 3.845 2.905 4.015 ;
        RECT 2.735 3.765 2.905 3.845 ;
        RECT 3.415 3.765 3.880 4.095 ;
        RECT 4.465 3.765 4.865 4.095 ;
        RECT 0.195 0.255 0.365 3.765 ;
        RECT 0.655 2.975 0.825 3.335 ;
        RECT 1.115 2.975 1.285 3.335 ;
        RECT 2.035 2.975 2.205 3.335 ;
        RECT 2.955 2.975 3.125 3.335 ;
        RECT 3.415 2.805 3.585 3.765 ;
        RECT 4.005 2.975 4.175 3.335 ;
        RECT 4.465 2.975 4.635 3.765 ;
        RECT 4.925 2.805 5.095 3.305 ;
        RECT 5.385 2.975 5.555 3.335 ;
        RECT 0.655 2.635 4.175 2.805 ;
        RECT 4.455 2.635 5.980 2.805 ;
        RECT 0.655 1.675 0.825 2.635 ;
        RECT 1.115 2.105 1.285 2.465 ;
        RECT 2.035 2.105 2.205 2.465 ;
        RECT 2.495 1.675 2.665 2.465 ;
        RECT 2.955 2.135 3.125 2.465 ;
        RECT 3.415 2.105 3.585 2.465 ;
        RECT 4.005 1.675 4.175 2.635 ;
        RECT 4.465 2.135 4.635 2.635 ;
        RECT 4.925 2.105 5.095 2.465 ;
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
        RECT 0.000 -0.085 5.980 0.085 ;
      LAYER met1 ;
        RECT 0.395 4.795 3.155 5.025 ;
        RECT 3.355 4.795 3.910 5.025 ;
        RECT 5.325 4.795 5.615 5.025 ;
        RECT 0.440 4.045 0.580 4.795 ;
        RECT 2.970 4.585 3.110 4.795 ;
        RECT 0.825 4.355 1.115 4.585 ;
        RECT 2.925 4.355 3.385 4.585 ;
        RECT 0.365 3.815 0.655 4.045 ;
        RECT 0.900 3.660 1.040 4.355 ;
        RECT 1.775 3.815 2.955 4.045 ;
        RECT 1.820 3.660 1.960 3.815 ;
        RECT 3.200 3.660 3.340 4.355 ;
        RECT 3.725 4.045 3.865 4.795 ;
        RECT 5.400 4.585 5.540 4.795 ;
        RECT 4.635 4.355 5.585 4.585 ;
        RECT 3.650 3.815 3.940 4.045 ;
        RECT 0.670 3.520 1.960 3.660 ;
        RECT 2.510 3.520 3.340 3.660 ;
        RECT 0.670 3.365 0.810 3.520 ;
        RECT 2.510 3.365 2.650 3.520 ;
        RECT 5.400 3.365 5.540 4.355 ;
        RECT 0.595 3.135 0.885 3.365 ;
        RECT 1.975 3.135 2.695 3.365 ;
        RECT 5.325 3.135 5.615 3.365 ;
        RECT 0.395 2.075 1.345 2.305 ;
        RECT 3.355 2.075 4.435 2.305 ;
        RECT 4.865 2.075 5.155 2.305 ;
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
        RECT 4.250 0.645 4.390 1.395 ;
        RECT 4.940 1.085 5.080 2.075 ;
        RECT 4.865 0.855 5.155 1.085 ;
        RECT 4.940 0.645 5.080 0.855 ;
        RECT 0.395 0.415 2.465 0.645 ;
        RECT 2.695 0.415 3.185 0.645 ;
        RECT 3.355 0.415 4.435 0.645 ;
        RECT 4.865 0.415 5.155 0.645 ;
  END
END sky130_tallrow__sdff_2
END LIBRARY
