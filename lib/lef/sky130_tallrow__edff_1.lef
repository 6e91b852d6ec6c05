VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sky130_tallrow__edff_1
  CLASS CORE ;
  FOREIGN sky130_tallrow__edff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 6.440 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 1.055 3.135 1.345 3.365 ;
        RECT 3.815 3.135 4.105 3.365 ;
        RECT 1.085 2.960 1.315 3.135 ;
        RECT 3.845 2.960 4.075 3.135 ;
        RECT 0.000 2.480 6.440 2.960 ;
        RECT 2.005 2.305 2.235 2.480 ;
        RECT 1.975 2.075 2.265 2.305 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.630 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.440 1.305 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.135 6.440 5.440 ;
    END
  END VNB
  PIN DE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER met1 ;
        RECT 1.085 4.795 3.615 5.025 ;
        RECT 1.130 4.585 1.270 4.795 ;
        RECT 1.055 4.355 1.345 4.585 ;
        RECT 3.430 4.045 3.570 4.795 ;
        RECT 3.355 3.815 3.645 4.045 ;
    END
  END DE
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.805 3.765 2.205 4.095 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met1 ;
        RECT 5.815 4.355 6.305 4.585 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.252000 ;
    PORT
      LAYER met1 ;
        RECT 3.845 4.795 5.155 5.025 ;
        RECT 3.890 4.585 4.030 4.795 ;
        RECT 3.815 4.355 4.105 4.585 ;
        RECT 4.940 3.365 5.080 4.795 ;
        RECT 4.865 3.135 5.155 3.365 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 6.440 5.525 ;
        RECT 0.655 4.825 0.825 5.185 ;
        RECT 1.115 4.855 1.285 5.355 ;
        RECT 2.035 4.855 2.205 5.185 ;
        RECT 0.875 4.305 1.525 4.635 ;
        RECT 0.195 0.255 0.365 4.015 ;
        RECT 0.655 3.765 1.515 4.095 ;
        RECT 0.655 2.975 0.825 3.765 ;
        RECT 1.115 2.975 1.285 3.335 ;
        RECT 2.035 2.975 2.205 3.305 ;
        RECT 2.495 2.975 2.665 5.185 ;
        RECT 3.875 4.855 4.045 5.355 ;
        RECT 4.335 4.635 4.505 5.185 ;
        RECT 4.925 5.015 5.095 5.185 ;
        RECT 4.745 4.845 5.095 5.015 ;
        RECT 5.385 4.855 5.555 5.355 ;
        RECT 4.925 4.825 5.095 4.845 ;
        RECT 5.845 4.825 6.015 5.185 ;
        RECT 2.955 4.305 3.355 4.635 ;
        RECT 3.645 4.305 4.045 4.635 ;
        RECT 4.335 4.305 4.800 4.635 ;
        RECT 5.615 4.305 6.245 4.635 ;
        RECT 3.185 3.765 3.585 4.095 ;
        RECT 4.105 3.765 6.015 4.095 ;
        RECT 3.875 2.975 4.045 3.335 ;
        RECT 4.335 2.805 4.505 3.335 ;
        RECT 4.925 2.975 5.095 3.335 ;
        RECT 5.385 2.805 5.555 3.305 ;
        RECT 5.845 2.975 6.015 3.765 ;
        RECT 0.655 2.635 5.095 2.805 ;
        RECT 5.375 2.635 6.440 2.805 ;
        RECT 0.655 1.675 0.825 2.635 ;
        RECT 1.115 2.105 1.285 2.465 ;
        RECT 2.035 2.105 2.205 2.465 ;
        RECT 2.495 1.675 2.665 2.465 ;
        RECT 3.875 2.135 4.045 2.465 ;
        RECT 4.335 2.105 4.505 2.465 ;
        RECT 4.925 1.675 5.095 2.635 ;
        RECT 5.385 2.135 5.555 2.635 ;
        RECT 5.845 2.105 6.015 2.465 ;
        RECT 0.655 1.345 1.055 1.675 ;
        RECT 1.345 1.345 1.515 1.675 ;
        RECT 1.805 1.345 2.895 1.675 ;
        RECT 0.875 1.055 1.045 1.135 ;
        RECT 0.875 0.885 1.055 1.055 ;
        RECT 0.875 0.805 1.045 0.885 ;
        RECT 1.345 0.805 1.975 1.135 ;
        RECT 2.265 0.805 2.435 1.135 ;
        RECT 2.725 0.885 2.895 1.345 ;
        RECT 4.105 1.345 5.095 1.675 ;
        RECT 5.385 1.345 5.785 1.675 ;
        RECT 4.105 1.135 4.275 1.345 ;
        RECT 4.085 0.885 4.275 1.135 ;
        RECT 4.085 0.805 4.255 0.885 ;
        RECT 4.630 0.805 4.800 1.135 ;
        RECT 5.155 0.805 6.015 1.135 ;
        RECT 1.115 0.255 1.285 0.615 ;
        RECT 2.035 0.085 2.205 0.585 ;
        RECT 2.495 0.255 2.665 0.585 ;
        RECT 3.875 0.255 4.045 0.615 ;
        RECT 4.335 0.255 4.505 0.615 ;
        RECT 5.385 0.085 5.555 0.585 ;
        RECT 5.845 0.255 6.015 0.805 ;
        RECT 0.000 -0.085 6.440 0.085 ;
      LAYER met1 ;
        RECT 0.595 4.795 0.885 5.025 ;
        RECT 5.355 4.795 6.075 5.025 ;
        RECT 0.670 4.045 0.810 4.795 ;
        RECT 1.545 4.355 3.185 4.585 ;
        RECT 4.275 4.355 4.565 4.585 ;
        RECT 1.590 4.045 1.730 4.355 ;
        RECT 0.135 3.815 0.425 4.045 ;
        RECT 0.595 3.815 0.885 4.045 ;
        RECT 1.285 3.815 1.775 4.045 ;
        RECT 0.210 3.660 0.350 3.815 ;
        RECT 0.210 3.520 2.420 3.660 ;
        RECT 2.280 3.365 2.420 3.520 ;
        RECT 4.350 3.365 4.490 4.355 ;
        RECT 5.400 4.045 5.540 4.795 ;
        RECT 5.325 3.815 5.615 4.045 ;
        RECT 2.235 3.135 2.725 3.365 ;
        RECT 4.275 3.135 4.565 3.365 ;
        RECT 0.395 2.075 1.345 2.305 ;
        RECT 4.275 2.075 5.355 2.305 ;
        RECT 5.785 2.075 6.075 2.305 ;
        RECT 0.440 0.645 0.580 2.075 ;
        RECT 1.360 1.780 4.785 1.920 ;
        RECT 1.360 1.625 1.500 1.780 ;
        RECT 1.285 1.395 1.575 1.625 ;
        RECT 1.775 1.395 4.335 1.625 ;
        RECT 1.360 1.085 1.500 1.395 ;
        RECT 1.820 1.085 1.960 1.395 ;
        RECT 4.645 1.085 4.785 1.780 ;
        RECT 5.170 1.625 5.310 2.075 ;
        RECT 5.125 1.395 5.615 1.625 ;
        RECT 0.825 0.855 1.545 1.085 ;
        RECT 1.745 0.855 2.035 1.085 ;
        RECT 2.205 0.855 2.495 1.085 ;
        RECT 2.665 0.855 2.955 1.085 ;
        RECT 4.570 0.855 4.860 1.085 ;
        RECT 2.280 0.645 2.420 0.855 ;
        RECT 2.740 0.645 2.880 0.855 ;
        RECT 5.400 0.645 5.540 1.395 ;
        RECT 5.860 1.085 6.000 2.075 ;
        RECT 5.785 0.855 6.075 1.085 ;
        RECT 5.860 0.645 6.000 0.855 ;
        RECT 0.395 0.415 2.465 0.645 ;
        RECT 2.695 0.415 4.105 0.645 ;
        RECT 4.275 0.415 5.585 0.645 ;
        RECT 5.785 0.415 6.075 0.645 ;
  END
END sky130_tallrow__edff_1
END LIBRARY
