VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sky130_tallrow__fa28_1
  CLASS CORE ;
  FOREIGN sky130_tallrow__fa28_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 4.600 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.600 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.790 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 1.305 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.135 4.600 5.440 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER li1 ;
        RECT 1.545 1.595 1.715 1.675 ;
        RECT 2.445 1.595 2.615 1.615 ;
        RECT 2.885 1.595 3.055 1.675 ;
        RECT 1.545 1.425 3.055 1.595 ;
        RECT 1.545 1.345 1.715 1.425 ;
        RECT 2.885 1.345 3.055 1.425 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER li1 ;
        RECT 2.425 3.925 4.065 4.095 ;
        RECT 2.425 3.845 2.615 3.925 ;
        RECT 2.425 3.765 2.595 3.845 ;
        RECT 3.895 3.765 4.065 3.925 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.378000 ;
    PORT
      LAYER li1 ;
        RECT 0.975 4.555 1.145 4.635 ;
        RECT 1.965 4.555 2.135 4.635 ;
        RECT 0.975 4.385 2.135 4.555 ;
        RECT 0.975 4.305 1.145 4.385 ;
        RECT 1.525 3.825 1.695 4.385 ;
        RECT 1.965 4.305 2.135 4.385 ;
    END
  END CIN
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.310800 ;
    PORT
      LAYER li1 ;
        RECT 0.195 2.975 0.365 5.185 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.310800 ;
    PORT
      LAYER li1 ;
        RECT 3.665 1.275 3.835 2.465 ;
        RECT 3.665 1.105 3.995 1.275 ;
        RECT 3.665 0.255 3.835 1.105 ;
    END
  END COUT
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 4.600 5.525 ;
        RECT 0.745 4.855 0.915 5.355 ;
        RECT 1.205 4.855 1.375 5.185 ;
        RECT 1.735 4.855 1.905 5.355 ;
        RECT 3.135 4.490 3.305 5.185 ;
        RECT 3.665 4.855 3.835 5.185 ;
        RECT 4.125 4.855 4.295 5.355 ;
        RECT 0.535 3.765 0.705 4.095 ;
        RECT 0.745 2.805 0.915 3.305 ;
        RECT 1.205 2.975 1.375 3.305 ;
        RECT 1.735 2.805 1.905 3.305 ;
        RECT 3.135 2.975 3.305 3.670 ;
        RECT 3.665 2.975 3.835 3.305 ;
        RECT 4.125 2.805 4.295 3.305 ;
        RECT 0.000 2.635 4.600 2.805 ;
        RECT 0.745 2.135 0.915 2.465 ;
        RECT 1.205 1.055 1.375 2.465 ;
        RECT 2.195 2.135 2.365 2.635 ;
        RECT 2.655 2.135 2.825 2.465 ;
        RECT 3.135 2.135 3.305 2.635 ;
        RECT 3.325 1.055 3.495 1.135 ;
        RECT 1.205 0.885 3.495 1.055 ;
        RECT 0.745 0.255 0.915 0.585 ;
        RECT 1.205 0.255 1.375 0.885 ;
        RECT 3.325 0.805 3.495 0.885 ;
        RECT 2.195 0.085 2.365 0.585 ;
        RECT 2.655 0.255 2.825 0.585 ;
        RECT 3.135 0.085 3.305 0.585 ;
        RECT 0.000 -0.085 4.600 0.085 ;
      LAYER met1 ;
        RECT 1.145 4.830 3.895 5.060 ;
        RECT 3.075 4.540 3.365 4.690 ;
        RECT 0.550 4.460 3.365 4.540 ;
        RECT 0.550 4.400 3.290 4.460 ;
        RECT 0.550 4.075 0.690 4.400 ;
        RECT 0.505 3.785 0.735 4.075 ;
        RECT 3.150 3.700 3.290 4.400 ;
        RECT 3.075 3.470 3.365 3.700 ;
        RECT 1.145 3.100 3.895 3.330 ;
        RECT 0.685 2.110 2.885 2.340 ;
        RECT 0.685 0.380 2.885 0.610 ;
  END
END sky130_tallrow__fa28_1
END LIBRARY
