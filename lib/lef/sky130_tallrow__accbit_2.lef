VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sky130_tallrow__accbit_2
  CLASS CORE ;
  FOREIGN sky130_tallrow__accbit_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.960 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.960 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 11.960 5.680 ;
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
        RECT 0.000 2.480 11.960 2.960 ;
        RECT 2.005 2.305 2.235 2.480 ;
        RECT 1.975 2.075 2.265 2.305 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 12.150 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.960 1.305 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.135 11.960 5.440 ;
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
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.586500 ;
    PORT
      LAYER li1 ;
        RECT 8.445 1.595 8.615 1.675 ;
        RECT 8.885 1.595 9.055 1.615 ;
        RECT 9.785 1.595 9.955 1.675 ;
        RECT 8.445 1.425 9.955 1.595 ;
        RECT 8.445 1.345 8.615 1.425 ;
        RECT 9.785 1.345 9.955 1.425 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.586500 ;
    PORT
      LAYER li1 ;
        RECT 9.325 3.925 10.965 4.095 ;
        RECT 9.325 3.845 9.515 3.925 ;
        RECT 9.325 3.765 9.495 3.845 ;
        RECT 10.795 3.765 10.965 3.925 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.431250 ;
    PORT
      LAYER li1 ;
        RECT 7.875 4.555 8.045 4.635 ;
        RECT 8.865 4.555 9.035 4.635 ;
        RECT 7.875 4.385 9.035 4.555 ;
        RECT 7.875 4.305 8.045 4.385 ;
        RECT 8.425 3.825 8.595 4.385 ;
        RECT 8.865 4.305 9.035 4.385 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.445200 ;
    PORT
      LAYER li1 ;
        RECT 10.565 1.615 10.735 2.465 ;
        RECT 11.485 1.615 11.655 2.465 ;
        RECT 10.565 1.425 11.655 1.615 ;
        RECT 10.565 0.255 10.735 1.425 ;
    END
  END COUT
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 11.960 5.525 ;
        RECT 0.655 4.635 0.825 5.185 ;
        RECT 1.115 4.855 1.285 5.355 ;
        RECT 2.035 4.825 2.205 5.185 ;
        RECT 2.955 4.855 3.125 5.355 ;
        RECT 3.415 4.825 3.585 5.185 ;
        RECT 4.005 4.855 4.175 5.355 ;
        RECT 4.465 4.825 4.635 5.185 ;
        RECT 4.925 4.855 5.095 5.355 ;
        RECT 5.385 4.825 5.555 5.185 ;
        RECT 6.635 4.855 6.805 5.355 ;
        RECT 0.655 4.305 1.515 4.635 ;
        RECT 1.695 4.305 2.205 4.635 ;
        RECT 2.495 4.305 2.895 4.635 ;
        RECT 3.185 4.305 4.865 4.635 ;
        RECT 7.095 4.555 7.265 5.185 ;
        RECT 7.645 4.855 7.815 5.355 ;
        RECT 8.105 4.855 8.275 5.185 ;
        RECT 8.635 4.855 8.805 5.355 ;
        RECT 6.175 4.385 7.265 4.555 ;
        RECT 10.035 4.490 10.205 5.185 ;
        RECT 10.565 4.855 10.735 5.185 ;
        RECT 11.025 4.855 11.195 5.355 ;
        RECT 0.195 3.765 0.595 4.095 ;
        RECT 0.875 3.765 1.525 4.095 ;
        RECT 0.195 0.255 0.365 3.765 ;
        RECT 1.695 3.335 1.865 4.305 ;
        RECT 2.735 4.015 2.905 4.095 ;
        RECT 2.725 3.845 2.905 4.015 ;
        RECT 2.735 3.765 2.905 3.845 ;
        RECT 3.415 3.765 3.880 4.095 ;
        RECT 4.465 3.765 4.865 4.095 ;
        RECT 0.655 2.975 0.825 3.335 ;
        RECT 1.115 2.975 1.285 3.335 ;
        RECT 1.575 3.165 1.865 3.335 ;
        RECT 2.035 2.975 2.205 3.335 ;
        RECT 2.955 2.975 3.125 3.335 ;
        RECT 3.415 2.805 3.585 3.765 ;
        RECT 4.005 2.975 4.175 3.335 ;
        RECT 4.465 2.975 4.635 3.765 ;
        RECT 4.925 2.805 5.095 3.305 ;
        RECT 5.385 2.975 5.555 3.335 ;
        RECT 6.175 2.975 6.345 4.385 ;
        RECT 6.635 2.805 6.805 3.305 ;
        RECT 7.095 2.975 7.265 4.385 ;
        RECT 7.435 3.765 7.605 4.095 ;
        RECT 7.645 2.805 7.815 3.305 ;
        RECT 8.105 2.975 8.275 3.305 ;
        RECT 8.635 2.805 8.805 3.305 ;
        RECT 10.035 2.975 10.205 3.670 ;
        RECT 10.565 2.975 10.735 3.305 ;
        RECT 11.025 2.805 11.195 3.305 ;
        RECT 0.655 2.635 4.175 2.805 ;
        RECT 4.455 2.635 11.960 2.805 ;
        RECT 0.655 1.675 0.825 2.635 ;
        RECT 1.115 2.105 1.285 2.465 ;
        RECT 2.035 2.105 2.205 2.465 ;
        RECT 2.495 1.675 2.665 2.465 ;
        RECT 2.955 2.135 3.125 2.465 ;
        RECT 3.415 2.105 3.585 2.465 ;
        RECT 4.005 1.675 4.175 2.635 ;
        RECT 4.465 2.135 4.635 2.635 ;
        RECT 4.925 2.105 5.095 2.465 ;
        RECT 7.645 2.135 7.815 2.465 ;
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
        RECT 8.105 1.055 8.275 2.465 ;
        RECT 9.095 2.135 9.265 2.635 ;
        RECT 9.555 2.135 9.725 2.465 ;
        RECT 10.035 2.135 10.205 2.635 ;
        RECT 11.025 2.135 11.195 2.635 ;
        RECT 10.225 1.055 10.395 1.135 ;
        RECT 8.105 0.885 10.395 1.055 ;
        RECT 7.645 0.255 7.815 0.585 ;
        RECT 8.105 0.255 8.275 0.885 ;
        RECT 10.225 0.805 10.395 0.885 ;
        RECT 9.095 0.085 9.265 0.585 ;
        RECT 9.555 0.255 9.725 0.585 ;
        RECT 10.035 0.085 10.205 0.585 ;
        RECT 11.025 0.085 11.195 0.585 ;
        RECT 0.000 -0.085 11.960 0.085 ;
      LAYER met1 ;
        RECT 0.395 4.795 3.155 5.025 ;
        RECT 3.355 4.795 3.910 5.025 ;
        RECT 5.325 4.795 5.615 5.025 ;
        RECT 8.045 4.830 10.795 5.060 ;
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
        RECT 9.975 4.540 10.265 4.690 ;
        RECT 7.450 4.460 10.265 4.540 ;
        RECT 7.450 4.400 10.190 4.460 ;
        RECT 3.650 3.815 3.940 4.045 ;
        RECT 0.670 3.520 1.960 3.660 ;
        RECT 2.510 3.520 3.340 3.660 ;
        RECT 0.670 3.365 0.810 3.520 ;
        RECT 0.595 3.135 0.885 3.365 ;
        RECT 1.485 3.100 1.835 3.380 ;
        RECT 2.510 3.365 2.650 3.520 ;
        RECT 5.400 3.365 5.540 4.355 ;
        RECT 7.450 4.075 7.590 4.400 ;
        RECT 7.405 3.785 7.635 4.075 ;
        RECT 10.050 3.700 10.190 4.400 ;
        RECT 9.975 3.470 10.265 3.700 ;
        RECT 1.975 3.135 2.695 3.365 ;
        RECT 5.325 3.135 5.615 3.365 ;
        RECT 6.085 3.100 6.435 3.380 ;
        RECT 8.045 3.100 10.795 3.330 ;
        RECT 0.395 2.075 1.345 2.305 ;
        RECT 3.355 2.075 4.435 2.305 ;
        RECT 4.865 2.075 5.155 2.305 ;
        RECT 7.585 2.110 9.785 2.340 ;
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
        RECT 7.585 0.380 9.785 0.610 ;
      LAYER met2 ;
        RECT 1.500 3.310 1.820 3.370 ;
        RECT 6.100 3.310 6.420 3.370 ;
        RECT 1.500 3.170 6.420 3.310 ;
        RECT 1.500 3.110 1.820 3.170 ;
        RECT 6.100 3.110 6.420 3.170 ;
  END
END sky130_tallrow__accbit_2
END LIBRARY
