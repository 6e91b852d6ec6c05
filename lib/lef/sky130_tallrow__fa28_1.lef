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
        RECT 1.525 1.615 1.695 1.695 ;
        RECT 2.865 1.615 3.035 1.695 ;
        RECT 1.525 1.445 3.035 1.615 ;
        RECT 1.525 1.365 1.695 1.445 ;
        RECT 2.865 1.365 3.035 1.445 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER li1 ;
        RECT 2.405 3.905 4.025 4.075 ;
        RECT 2.405 3.825 2.615 3.905 ;
        RECT 2.405 3.745 2.575 3.825 ;
        RECT 3.855 3.745 4.025 3.905 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.378000 ;
    PORT
      LAYER li1 ;
        RECT 0.955 4.535 1.125 4.615 ;
        RECT 1.525 4.535 1.695 4.675 ;
        RECT 1.945 4.535 2.115 4.615 ;
        RECT 0.955 4.365 2.115 4.535 ;
        RECT 0.955 4.285 1.125 4.365 ;
        RECT 1.945 4.285 2.115 4.365 ;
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
        RECT 3.625 1.275 3.795 2.465 ;
        RECT 3.625 1.105 3.995 1.275 ;
        RECT 3.625 0.255 3.795 1.105 ;
    END
  END COUT
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 4.600 5.525 ;
        RECT 0.725 4.855 0.895 5.355 ;
        RECT 1.185 4.855 1.355 5.185 ;
        RECT 1.715 4.855 1.885 5.355 ;
        RECT 3.095 4.490 3.265 5.185 ;
        RECT 3.625 4.855 3.795 5.185 ;
        RECT 4.085 4.855 4.255 5.355 ;
        RECT 0.535 3.745 0.705 4.075 ;
        RECT 0.725 2.805 0.895 3.305 ;
        RECT 1.185 2.975 1.355 3.305 ;
        RECT 1.715 2.805 1.885 3.305 ;
        RECT 3.095 2.975 3.265 3.670 ;
        RECT 3.625 2.975 3.795 3.305 ;
        RECT 4.085 2.805 4.255 3.305 ;
        RECT 0.000 2.635 4.600 2.805 ;
        RECT 0.725 2.135 0.895 2.465 ;
        RECT 1.185 1.075 1.355 2.465 ;
        RECT 2.175 2.135 2.345 2.635 ;
        RECT 2.635 2.135 2.805 2.465 ;
        RECT 3.095 2.135 3.265 2.635 ;
        RECT 3.285 1.075 3.455 1.155 ;
        RECT 1.185 0.905 3.455 1.075 ;
        RECT 0.725 0.255 0.895 0.585 ;
        RECT 1.185 0.255 1.355 0.905 ;
        RECT 3.285 0.825 3.455 0.905 ;
        RECT 2.175 0.085 2.345 0.585 ;
        RECT 2.635 0.255 2.805 0.585 ;
        RECT 3.095 0.085 3.265 0.585 ;
        RECT 0.000 -0.085 4.600 0.085 ;
      LAYER met1 ;
        RECT 1.125 4.830 3.855 5.060 ;
        RECT 3.035 4.520 3.325 4.690 ;
        RECT 0.550 4.460 3.325 4.520 ;
        RECT 0.550 4.380 3.250 4.460 ;
        RECT 0.550 4.055 0.690 4.380 ;
        RECT 0.505 3.765 0.735 4.055 ;
        RECT 3.110 3.700 3.250 4.380 ;
        RECT 3.035 3.470 3.325 3.700 ;
        RECT 1.125 3.100 3.855 3.330 ;
        RECT 0.665 2.110 2.865 2.340 ;
        RECT 0.665 0.380 2.865 0.610 ;
  END
END sky130_tallrow__fa28_1
END LIBRARY
