VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sky130_tallrow__tie2h
  CLASS CORE ;
  FOREIGN sky130_tallrow__tie2h ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 1.380 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.305 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.135 1.380 5.440 ;
    END
  END VNB
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.155400 ;
    PORT
      LAYER li1 ;
        RECT 0.195 1.135 0.365 2.465 ;
        RECT 0.195 0.805 0.625 1.135 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.155400 ;
    PORT
      LAYER li1 ;
        RECT 0.535 1.345 0.965 1.675 ;
        RECT 0.795 0.935 0.965 1.345 ;
        RECT 0.795 0.765 1.235 0.935 ;
        RECT 0.795 0.255 0.965 0.765 ;
    END
  END LO
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 1.380 5.525 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.795 2.135 0.965 2.635 ;
        RECT 0.195 0.085 0.365 0.585 ;
        RECT 0.000 -0.085 1.380 0.085 ;
  END
END sky130_tallrow__tie2h
END LIBRARY
