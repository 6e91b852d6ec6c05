VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sky130_tallrow__ha_1
  CLASS CORE ;
  FOREIGN sky130_tallrow__ha_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 2.760 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 1.305 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.135 2.760 5.440 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 2.165 1.345 2.615 1.675 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 1.485 0.805 1.655 1.135 ;
    END
  END B
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.382950 ;
    PORT
      LAYER li1 ;
        RECT 0.745 0.935 0.915 2.465 ;
        RECT 0.605 0.765 0.915 0.935 ;
        RECT 0.745 0.255 0.915 0.765 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.382950 ;
    PORT
      LAYER li1 ;
        RECT 0.195 2.975 0.365 5.185 ;
    END
  END SUM
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 2.760 5.525 ;
        RECT 0.745 4.855 0.915 5.355 ;
        RECT 1.295 4.855 1.465 5.185 ;
        RECT 1.825 4.635 1.995 5.185 ;
        RECT 2.355 4.855 2.525 5.185 ;
        RECT 0.535 4.305 1.995 4.635 ;
        RECT 0.745 2.805 0.915 3.305 ;
        RECT 1.295 2.975 1.465 4.305 ;
        RECT 2.355 2.805 2.525 3.305 ;
        RECT 0.000 2.635 2.760 2.805 ;
        RECT 1.295 2.135 1.465 2.635 ;
        RECT 1.825 1.675 1.995 2.465 ;
        RECT 2.355 2.135 2.525 2.635 ;
        RECT 1.085 1.345 1.995 1.675 ;
        RECT 1.825 1.135 1.995 1.345 ;
        RECT 1.825 0.805 2.525 1.135 ;
        RECT 1.295 0.085 1.465 0.585 ;
        RECT 2.355 0.255 2.525 0.805 ;
        RECT 0.000 -0.085 2.760 0.085 ;
      LAYER met1 ;
        RECT 1.235 4.830 2.585 5.060 ;
  END
END sky130_tallrow__ha_1
END LIBRARY
