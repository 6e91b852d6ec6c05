VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sky130_tallrow__ha_2
  CLASS CORE ;
  FOREIGN sky130_tallrow__ha_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 3.220 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.410 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 1.305 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.135 3.220 5.440 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 2.585 1.345 3.075 1.675 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 1.905 0.805 2.075 1.135 ;
    END
  END B
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.319200 ;
    PORT
      LAYER li1 ;
        RECT 1.185 0.935 1.355 2.465 ;
        RECT 1.065 0.765 1.355 0.935 ;
        RECT 1.185 0.255 1.355 0.765 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.319200 ;
    PORT
      LAYER li1 ;
        RECT 0.655 2.975 0.825 5.185 ;
    END
  END SUM
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 3.220 5.525 ;
        RECT 0.195 4.855 0.365 5.355 ;
        RECT 1.185 4.855 1.355 5.355 ;
        RECT 1.715 4.855 1.885 5.185 ;
        RECT 2.245 4.635 2.415 5.185 ;
        RECT 2.775 4.855 2.945 5.185 ;
        RECT 0.995 4.305 2.415 4.635 ;
        RECT 0.195 2.805 0.365 3.305 ;
        RECT 1.185 2.805 1.355 3.305 ;
        RECT 1.715 2.975 1.885 4.305 ;
        RECT 2.775 2.805 2.945 3.305 ;
        RECT 0.000 2.635 3.220 2.805 ;
        RECT 0.655 2.135 0.825 2.635 ;
        RECT 1.715 2.135 1.885 2.635 ;
        RECT 2.245 1.675 2.415 2.465 ;
        RECT 2.775 2.135 2.945 2.635 ;
        RECT 1.525 1.345 2.415 1.675 ;
        RECT 2.245 1.135 2.415 1.345 ;
        RECT 2.245 0.805 2.945 1.135 ;
        RECT 0.655 0.085 0.825 0.585 ;
        RECT 1.715 0.085 1.885 0.585 ;
        RECT 2.775 0.255 2.945 0.805 ;
        RECT 0.000 -0.085 3.220 0.085 ;
      LAYER met1 ;
        RECT 1.655 4.830 3.005 5.060 ;
  END
END sky130_tallrow__ha_2
END LIBRARY
