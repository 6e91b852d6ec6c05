VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sky130_tallrow__sedff_1
  CLASS CORE ;
  FOREIGN sky130_tallrow__sedff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 8.280 5.680 ;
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
        RECT 5.655 3.135 5.945 3.365 ;
        RECT 1.085 2.960 1.315 3.135 ;
        RECT 3.845 2.960 4.075 3.135 ;
        RECT 5.685 2.960 5.915 3.135 ;
        RECT 0.000 2.480 8.280 2.960 ;
        RECT 2.005 2.305 2.235 2.480 ;
        RECT 1.975 2.075 2.265 2.305 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.470 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.280 1.305 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.135 8.280 5.440 ;
    END
  END VNB
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.309000 ;
    PORT
      LAYER met1 ;
        RECT 0.365 4.355 0.655 4.585 ;
        RECT 0.440 3.660 0.580 4.355 ;
        RECT 2.205 3.815 2.495 4.045 ;
        RECT 2.280 3.660 2.420 3.815 ;
        RECT 0.440 3.520 2.420 3.660 ;
    END
  END SCE
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.154500 ;
    PORT
      LAYER met1 ;
        RECT 1.285 3.815 1.575 4.115 ;
    END
  END SCD
  PIN DE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.309000 ;
    PORT
      LAYER met2 ;
        RECT 3.800 4.540 4.120 4.600 ;
        RECT 3.800 4.400 5.410 4.540 ;
        RECT 3.800 4.340 4.120 4.400 ;
        RECT 5.270 4.060 5.410 4.400 ;
        RECT 5.180 3.800 5.500 4.060 ;
    END
  END DE
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.154500 ;
    PORT
      LAYER li1 ;
        RECT 4.565 3.765 4.965 4.095 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met1 ;
        RECT 7.655 4.355 8.145 4.585 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.154500 ;
    ANTENNADIFFAREA 0.252000 ;
    PORT
      LAYER met1 ;
        RECT 5.225 4.795 6.995 5.025 ;
        RECT 5.270 4.585 5.410 4.795 ;
        RECT 4.965 4.355 5.455 4.585 ;
        RECT 6.780 3.365 6.920 4.795 ;
        RECT 6.705 3.135 6.995 3.365 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 8.280 5.525 ;
        RECT 0.655 4.825 0.825 5.185 ;
        RECT 1.115 4.855 1.285 5.355 ;
        RECT 2.035 4.825 2.205 5.185 ;
        RECT 2.495 4.825 2.665 5.185 ;
        RECT 3.415 4.825 3.585 5.185 ;
        RECT 3.875 4.855 4.045 5.355 ;
        RECT 4.795 4.825 4.965 5.185 ;
        RECT 5.715 4.855 5.885 5.355 ;
        RECT 6.175 4.635 6.345 5.185 ;
        RECT 6.765 5.015 6.935 5.185 ;
        RECT 6.585 4.845 6.935 5.015 ;
        RECT 7.225 4.855 7.395 5.355 ;
        RECT 6.765 4.825 6.935 4.845 ;
        RECT 7.685 4.825 7.855 5.185 ;
        RECT 0.425 4.305 1.975 4.635 ;
        RECT 2.275 4.555 2.445 4.635 ;
        RECT 2.265 4.385 2.445 4.555 ;
        RECT 2.275 4.305 2.445 4.385 ;
        RECT 3.635 4.305 4.285 4.635 ;
        RECT 5.015 4.555 5.185 4.635 ;
        RECT 5.015 4.385 5.195 4.555 ;
        RECT 5.015 4.305 5.185 4.385 ;
        RECT 5.485 4.305 5.885 4.635 ;
        RECT 6.175 4.305 6.640 4.635 ;
        RECT 7.455 4.305 8.085 4.635 ;
        RECT 0.195 0.255 0.365 4.015 ;
        RECT 0.655 3.765 1.055 4.095 ;
        RECT 1.325 4.015 1.495 4.095 ;
        RECT 1.845 4.015 2.015 4.095 ;
        RECT 2.325 4.015 2.495 4.095 ;
        RECT 1.325 3.845 1.515 4.015 ;
        RECT 1.805 3.845 2.015 4.015 ;
        RECT 2.265 3.845 2.495 4.015 ;
        RECT 0.655 2.975 0.825 3.765 ;
        RECT 1.325 3.675 1.495 3.845 ;
        RECT 1.845 3.765 2.015 3.845 ;
        RECT 2.325 3.765 2.495 3.845 ;
        RECT 3.415 3.765 4.275 4.095 ;
        RECT 5.255 3.765 5.655 4.095 ;
        RECT 5.945 3.765 7.855 4.095 ;
        RECT 1.325 3.505 1.695 3.675 ;
        RECT 1.115 2.975 1.285 3.335 ;
        RECT 2.035 2.975 2.205 3.335 ;
        RECT 2.495 2.975 2.665 3.335 ;
        RECT 3.415 2.975 3.585 3.765 ;
        RECT 3.875 2.975 4.045 3.335 ;
        RECT 4.795 2.975 4.965 3.335 ;
        RECT 5.715 2.975 5.885 3.335 ;
        RECT 6.175 2.805 6.345 3.335 ;
        RECT 6.765 2.975 6.935 3.335 ;
        RECT 7.225 2.805 7.395 3.305 ;
        RECT 7.685 2.975 7.855 3.765 ;
        RECT 0.655 2.635 6.935 2.805 ;
        RECT 7.215 2.635 8.280 2.805 ;
        RECT 0.655 1.675 0.825 2.635 ;
        RECT 1.115 2.105 1.285 2.465 ;
        RECT 2.035 2.105 2.205 2.465 ;
        RECT 2.495 1.675 2.665 2.465 ;
        RECT 5.715 2.135 5.885 2.465 ;
        RECT 6.175 2.105 6.345 2.465 ;
        RECT 6.765 1.675 6.935 2.635 ;
        RECT 7.225 2.135 7.395 2.635 ;
        RECT 7.685 2.105 7.855 2.465 ;
        RECT 0.655 1.345 1.055 1.675 ;
        RECT 1.345 1.345 1.515 1.675 ;
        RECT 1.805 1.345 2.895 1.675 ;
        RECT 0.875 1.055 1.045 1.135 ;
        RECT 0.875 0.885 1.055 1.055 ;
        RECT 0.875 0.805 1.045 0.885 ;
        RECT 1.345 0.805 1.975 1.135 ;
        RECT 2.265 0.805 2.435 1.135 ;
        RECT 2.725 0.885 2.895 1.345 ;
        RECT 5.945 1.345 6.935 1.675 ;
        RECT 7.225 1.345 7.625 1.675 ;
        RECT 5.945 1.135 6.115 1.345 ;
        RECT 5.925 0.885 6.115 1.135 ;
        RECT 5.925 0.805 6.095 0.885 ;
        RECT 6.470 0.805 6.640 1.135 ;
        RECT 6.995 0.805 7.855 1.135 ;
        RECT 1.115 0.255 1.285 0.615 ;
        RECT 2.035 0.085 2.205 0.585 ;
        RECT 2.495 0.255 2.665 0.585 ;
        RECT 5.715 0.255 5.885 0.615 ;
        RECT 6.175 0.255 6.345 0.615 ;
        RECT 7.225 0.085 7.395 0.585 ;
        RECT 7.685 0.255 7.855 0.805 ;
        RECT 0.000 -0.085 8.280 0.085 ;
      LAYER met1 ;
        RECT 0.595 4.795 1.775 5.025 ;
        RECT 0.900 4.045 1.040 4.795 ;
        RECT 1.590 4.585 1.730 4.795 ;
        RECT 1.955 4.780 2.285 5.040 ;
        RECT 2.875 5.025 3.205 5.040 ;
        RECT 2.435 4.795 3.205 5.025 ;
        RECT 3.355 4.795 3.645 5.025 ;
        RECT 2.875 4.780 3.205 4.795 ;
        RECT 1.545 4.355 2.495 4.585 ;
        RECT 1.820 4.045 1.960 4.355 ;
        RECT 0.825 3.815 1.115 4.045 ;
        RECT 1.745 3.815 2.035 4.045 ;
        RECT 2.970 3.380 3.110 4.780 ;
        RECT 3.430 4.045 3.570 4.795 ;
        RECT 4.715 4.780 5.045 5.040 ;
        RECT 7.195 4.795 7.915 5.025 ;
        RECT 3.795 4.340 4.125 4.600 ;
        RECT 5.655 4.355 5.945 4.585 ;
        RECT 6.115 4.355 6.405 4.585 ;
        RECT 3.355 3.815 3.645 4.045 ;
        RECT 3.430 3.660 3.570 3.815 ;
        RECT 5.175 3.800 5.505 4.060 ;
        RECT 5.730 3.660 5.870 4.355 ;
        RECT 3.430 3.520 5.870 3.660 ;
        RECT 0.115 3.120 0.445 3.380 ;
        RECT 1.955 3.120 2.285 3.380 ;
        RECT 2.875 3.365 3.205 3.380 ;
        RECT 2.435 3.135 3.205 3.365 ;
        RECT 2.875 3.120 3.205 3.135 ;
        RECT 4.715 3.120 5.045 3.380 ;
        RECT 6.190 3.365 6.330 4.355 ;
        RECT 7.240 4.045 7.380 4.795 ;
        RECT 7.165 3.815 7.455 4.045 ;
        RECT 6.115 3.135 6.405 3.365 ;
        RECT 0.395 2.075 1.345 2.305 ;
        RECT 6.115 2.075 7.195 2.305 ;
        RECT 7.625 2.075 7.915 2.305 ;
        RECT 0.440 0.645 0.580 2.075 ;
        RECT 1.360 1.780 6.625 1.920 ;
        RECT 1.360 1.625 1.500 1.780 ;
        RECT 1.285 1.395 1.575 1.625 ;
        RECT 1.775 1.395 6.175 1.625 ;
        RECT 1.360 1.085 1.500 1.395 ;
        RECT 1.820 1.085 1.960 1.395 ;
        RECT 6.485 1.085 6.625 1.780 ;
        RECT 7.010 1.625 7.150 2.075 ;
        RECT 6.965 1.395 7.455 1.625 ;
        RECT 0.825 0.855 1.545 1.085 ;
        RECT 1.745 0.855 2.035 1.085 ;
        RECT 2.205 0.855 2.495 1.085 ;
        RECT 2.665 0.855 2.955 1.085 ;
        RECT 6.410 0.855 6.700 1.085 ;
        RECT 2.280 0.645 2.420 0.855 ;
        RECT 2.740 0.645 2.880 0.855 ;
        RECT 7.240 0.645 7.380 1.395 ;
        RECT 7.700 1.085 7.840 2.075 ;
        RECT 7.625 0.855 7.915 1.085 ;
        RECT 7.700 0.645 7.840 0.855 ;
        RECT 0.395 0.415 2.465 0.645 ;
        RECT 2.695 0.415 5.945 0.645 ;
        RECT 6.115 0.415 7.425 0.645 ;
        RECT 7.625 0.415 7.915 0.645 ;
      LAYER met2 ;
        RECT 1.960 4.780 2.280 5.040 ;
        RECT 2.880 4.980 3.200 5.040 ;
        RECT 4.720 4.980 5.040 5.040 ;
        RECT 2.880 4.840 5.040 4.980 ;
        RECT 2.880 4.780 3.200 4.840 ;
        RECT 4.720 4.780 5.040 4.840 ;
        RECT 2.050 3.380 2.190 4.780 ;
        RECT 0.120 3.320 0.440 3.380 ;
        RECT 1.960 3.320 2.280 3.380 ;
        RECT 0.120 3.180 2.280 3.320 ;
        RECT 0.120 3.120 0.440 3.180 ;
        RECT 1.960 3.120 2.280 3.180 ;
        RECT 2.880 3.320 3.200 3.380 ;
        RECT 4.720 3.320 5.040 3.380 ;
        RECT 2.880 3.180 5.040 3.320 ;
        RECT 2.880 3.120 3.200 3.180 ;
        RECT 4.720 3.120 5.040 3.180 ;
  END
END sky130_tallrow__sedff_1
END LIBRARY
