VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sky130_tallrow__fa28_2
  CLASS CORE ;
  FOREIGN sky130_tallrow__fa28_2 ;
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
        RECT 0.000 2.480 5.980 2.960 ;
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
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.592500 ;
    PORT
      LAYER li1 ;
        RECT 2.465 1.595 2.635 1.675 ;
        RECT 3.365 1.595 3.535 1.615 ;
        RECT 3.805 1.595 3.975 1.675 ;
        RECT 2.465 1.425 3.975 1.595 ;
        RECT 2.465 1.345 2.635 1.425 ;
        RECT 3.805 1.345 3.975 1.425 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.592500 ;
    PORT
      LAYER li1 ;
        RECT 3.345 3.920 4.985 4.090 ;
        RECT 3.345 3.840 3.535 3.920 ;
        RECT 3.345 3.760 3.515 3.840 ;
        RECT 4.815 3.760 4.985 3.920 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.437250 ;
    PORT
      LAYER li1 ;
        RECT 1.895 4.550 2.065 4.630 ;
        RECT 2.885 4.550 3.055 4.630 ;
        RECT 1.895 4.380 3.055 4.550 ;
        RECT 1.895 4.300 2.065 4.380 ;
        RECT 2.445 3.825 2.615 4.380 ;
        RECT 2.885 4.300 3.055 4.380 ;
    END
  END CIN
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.445200 ;
    PORT
      LAYER li1 ;
        RECT 1.115 4.550 1.285 5.185 ;
        RECT 0.195 4.380 1.285 4.550 ;
        RECT 0.195 2.975 0.365 4.380 ;
        RECT 1.115 2.975 1.285 4.380 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.445200 ;
    PORT
      LAYER li1 ;
        RECT 4.585 1.615 4.755 2.465 ;
        RECT 5.505 1.615 5.675 2.465 ;
        RECT 4.585 1.425 5.675 1.615 ;
        RECT 4.585 0.255 4.755 1.425 ;
    END
  END COUT
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 5.980 5.525 ;
        RECT 0.655 4.855 0.825 5.355 ;
        RECT 1.665 4.855 1.835 5.355 ;
        RECT 2.125 4.855 2.295 5.185 ;
        RECT 2.655 4.855 2.825 5.355 ;
        RECT 4.055 4.490 4.225 5.185 ;
        RECT 4.585 4.855 4.755 5.185 ;
        RECT 5.045 4.855 5.215 5.355 ;
        RECT 1.455 3.760 1.625 4.090 ;
        RECT 0.655 2.805 0.825 3.305 ;
        RECT 1.665 2.805 1.835 3.305 ;
        RECT 2.125 2.975 2.295 3.305 ;
        RECT 2.655 2.805 2.825 3.305 ;
        RECT 4.055 2.975 4.225 3.670 ;
        RECT 4.585 2.975 4.755 3.305 ;
        RECT 5.045 2.805 5.215 3.305 ;
        RECT 0.000 2.635 5.980 2.805 ;
        RECT 1.665 2.135 1.835 2.465 ;
        RECT 2.125 1.055 2.295 2.465 ;
        RECT 3.115 2.135 3.285 2.635 ;
        RECT 3.575 2.135 3.745 2.465 ;
        RECT 4.055 2.135 4.225 2.635 ;
        RECT 5.045 2.135 5.215 2.635 ;
        RECT 4.245 1.055 4.415 1.135 ;
        RECT 2.125 0.885 4.415 1.055 ;
        RECT 1.665 0.255 1.835 0.585 ;
        RECT 2.125 0.255 2.295 0.885 ;
        RECT 4.245 0.805 4.415 0.885 ;
        RECT 3.115 0.085 3.285 0.585 ;
        RECT 3.575 0.255 3.745 0.585 ;
        RECT 4.055 0.085 4.225 0.585 ;
        RECT 5.045 0.085 5.215 0.585 ;
        RECT 0.000 -0.085 5.980 0.085 ;
      LAYER met1 ;
        RECT 2.065 4.830 4.815 5.060 ;
        RECT 3.995 4.535 4.285 4.690 ;
        RECT 1.470 4.460 4.285 4.535 ;
        RECT 1.470 4.395 4.210 4.460 ;
        RECT 1.470 4.070 1.610 4.395 ;
        RECT 1.425 3.780 1.655 4.070 ;
        RECT 4.070 3.700 4.210 4.395 ;
        RECT 3.995 3.470 4.285 3.700 ;
        RECT 2.065 3.100 4.815 3.330 ;
        RECT 1.605 2.110 3.805 2.340 ;
        RECT 1.605 0.380 3.805 0.610 ;
  END
END sky130_tallrow__fa28_2
END LIBRARY
