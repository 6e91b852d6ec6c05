VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sky130_tallrow__fa28_4
  CLASS CORE ;
  FOREIGN sky130_tallrow__fa28_4 ;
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
        RECT 0.000 2.480 7.820 2.960 ;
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
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.592500 ;
    PORT
      LAYER li1 ;
        RECT 3.385 1.595 3.555 1.675 ;
        RECT 4.285 1.595 4.455 1.615 ;
        RECT 4.725 1.595 4.895 1.675 ;
        RECT 3.385 1.425 4.895 1.595 ;
        RECT 3.385 1.345 3.555 1.425 ;
        RECT 4.725 1.345 4.895 1.425 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.592500 ;
    PORT
      LAYER li1 ;
        RECT 4.265 3.920 5.905 4.090 ;
        RECT 4.265 3.840 4.455 3.920 ;
        RECT 4.265 3.760 4.435 3.840 ;
        RECT 5.735 3.760 5.905 3.920 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.437250 ;
    PORT
      LAYER li1 ;
        RECT 2.815 4.550 2.985 4.630 ;
        RECT 3.805 4.550 3.975 4.630 ;
        RECT 2.815 4.380 3.975 4.550 ;
        RECT 2.815 4.300 2.985 4.380 ;
        RECT 3.365 3.825 3.535 4.380 ;
        RECT 3.805 4.300 3.975 4.380 ;
    END
  END CIN
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.789750 ;
    PORT
      LAYER li1 ;
        RECT 1.115 4.550 1.285 5.185 ;
        RECT 2.035 4.550 2.205 5.185 ;
        RECT 0.195 4.380 2.205 4.550 ;
        RECT 0.195 2.975 0.365 4.380 ;
        RECT 1.115 2.975 1.285 4.380 ;
        RECT 2.035 2.975 2.205 4.380 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.789750 ;
    PORT
      LAYER li1 ;
        RECT 5.505 1.615 5.675 2.465 ;
        RECT 6.425 1.615 6.595 2.465 ;
        RECT 7.345 1.615 7.515 2.465 ;
        RECT 5.505 1.425 7.515 1.615 ;
        RECT 5.505 0.255 5.675 1.425 ;
        RECT 6.425 0.255 6.595 1.425 ;
    END
  END COUT
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 7.820 5.525 ;
        RECT 0.655 4.855 0.825 5.355 ;
        RECT 1.575 4.855 1.745 5.355 ;
        RECT 2.585 4.855 2.755 5.355 ;
        RECT 3.045 4.855 3.215 5.185 ;
        RECT 3.575 4.855 3.745 5.355 ;
        RECT 4.975 4.490 5.145 5.185 ;
        RECT 5.505 4.855 5.675 5.185 ;
        RECT 5.965 4.855 6.135 5.355 ;
        RECT 2.375 3.760 2.545 4.090 ;
        RECT 0.655 2.805 0.825 3.305 ;
        RECT 1.575 2.805 1.745 3.305 ;
        RECT 2.585 2.805 2.755 3.305 ;
        RECT 3.045 2.975 3.215 3.305 ;
        RECT 3.575 2.805 3.745 3.305 ;
        RECT 4.975 2.975 5.145 3.670 ;
        RECT 5.505 2.975 5.675 3.305 ;
        RECT 5.965 2.805 6.135 3.305 ;
        RECT 0.000 2.635 7.820 2.805 ;
        RECT 2.585 2.135 2.755 2.465 ;
        RECT 3.045 1.055 3.215 2.465 ;
        RECT 4.035 2.135 4.205 2.635 ;
        RECT 4.495 2.135 4.665 2.465 ;
        RECT 4.975 2.135 5.145 2.635 ;
        RECT 5.965 2.135 6.135 2.635 ;
        RECT 6.885 2.135 7.055 2.635 ;
        RECT 5.165 1.055 5.335 1.135 ;
        RECT 3.045 0.885 5.335 1.055 ;
        RECT 2.585 0.255 2.755 0.585 ;
        RECT 3.045 0.255 3.215 0.885 ;
        RECT 5.165 0.805 5.335 0.885 ;
        RECT 4.035 0.085 4.205 0.585 ;
        RECT 4.495 0.255 4.665 0.585 ;
        RECT 4.975 0.085 5.145 0.585 ;
        RECT 5.965 0.085 6.135 0.585 ;
        RECT 6.885 0.085 7.055 0.585 ;
        RECT 0.000 -0.085 7.820 0.085 ;
      LAYER met1 ;
        RECT 2.985 4.830 5.735 5.060 ;
        RECT 4.915 4.535 5.205 4.690 ;
        RECT 2.390 4.460 5.205 4.535 ;
        RECT 2.390 4.395 5.130 4.460 ;
        RECT 2.390 4.070 2.530 4.395 ;
        RECT 2.345 3.780 2.575 4.070 ;
        RECT 4.990 3.700 5.130 4.395 ;
        RECT 4.915 3.470 5.205 3.700 ;
        RECT 2.985 3.100 5.735 3.330 ;
        RECT 2.525 2.110 4.725 2.340 ;
        RECT 2.525 0.380 4.725 0.610 ;
  END
END sky130_tallrow__fa28_4
END LIBRARY
