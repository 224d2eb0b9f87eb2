VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO viafinger_hd__fa_1
  CLASS CORE ;
  FOREIGN viafinger_hd__fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.507000 ;
    PORT
      LAYER li1 ;
        RECT 0.965 0.995 1.135 1.695 ;
        RECT 2.205 1.525 2.535 1.695 ;
        RECT 4.405 1.525 4.735 1.695 ;
        RECT 5.245 1.525 5.455 1.695 ;
        RECT 5.455 1.525 5.625 1.955 ;
        RECT 5.625 1.785 6.395 1.955 ;
      LAYER met1 ;
        RECT 0.905 1.495 1.195 1.540 ;
        RECT 2.225 1.495 2.515 1.540 ;
        RECT 4.425 1.495 4.715 1.540 ;
        RECT 5.265 1.495 5.555 1.725 ;
        RECT 0.905 1.540 5.265 1.680 ;
        RECT 0.905 1.680 1.195 1.725 ;
        RECT 2.225 1.680 2.515 1.725 ;
        RECT 4.425 1.680 4.715 1.725 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.507000 ;
    PORT
      LAYER li1 ;
        RECT 6.225 0.765 6.395 1.355 ;
        RECT 1.445 1.185 1.615 1.775 ;
        RECT 3.095 1.185 3.265 1.525 ;
        RECT 3.095 1.525 3.425 1.695 ;
      LAYER met1 ;
        RECT 1.385 1.155 1.675 1.200 ;
        RECT 3.035 1.155 3.325 1.200 ;
        RECT 6.165 1.155 6.455 1.385 ;
        RECT 1.385 1.200 6.165 1.340 ;
        RECT 1.385 1.340 1.675 1.385 ;
        RECT 3.035 1.340 3.325 1.385 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.370500 ;
    PORT
      LAYER li1 ;
        RECT 5.745 0.765 5.915 0.845 ;
        RECT 1.785 0.845 2.115 1.015 ;
        RECT 2.755 0.845 3.595 1.015 ;
        RECT 3.595 0.845 3.765 1.185 ;
        RECT 3.985 0.845 4.315 1.015 ;
        RECT 5.665 0.845 5.995 1.015 ;
        RECT 1.865 1.015 2.035 1.185 ;
        RECT 2.755 1.015 2.925 1.355 ;
        RECT 4.065 1.015 4.235 1.185 ;
        RECT 5.745 1.015 5.915 1.355 ;
        RECT 1.865 1.185 2.755 1.355 ;
        RECT 3.595 1.185 5.745 1.355 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.429000 ;
    PORT
      LAYER li1 ;
        RECT 0.235 0.255 0.255 1.795 ;
        RECT 0.255 0.255 0.405 0.585 ;
        RECT 0.085 0.415 0.235 1.965 ;
        RECT 0.235 1.795 0.405 2.465 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.429000 ;
    PORT
      LAYER li1 ;
        RECT 6.955 0.255 7.125 0.415 ;
        RECT 6.955 0.415 7.275 0.585 ;
        RECT 7.105 0.585 7.275 1.795 ;
        RECT 6.955 1.795 7.275 1.965 ;
        RECT 6.955 1.965 7.125 2.465 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.550 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 7.360 0.085 ;
        RECT 0.655 0.085 0.985 0.465 ;
        RECT 2.415 0.085 2.745 0.465 ;
        RECT 3.355 0.085 3.685 0.465 ;
        RECT 4.195 0.085 4.525 0.465 ;
        RECT 6.380 0.085 6.710 0.465 ;
        RECT 1.625 0.255 1.795 0.610 ;
        RECT 2.075 0.255 2.245 0.610 ;
        RECT 2.915 0.255 3.085 0.610 ;
        RECT 3.855 0.255 4.025 0.610 ;
        RECT 4.695 0.255 4.865 0.610 ;
        RECT 5.115 0.255 5.285 0.585 ;
        RECT 4.825 0.845 5.155 1.015 ;
        RECT 0.485 0.995 0.655 1.325 ;
        RECT 6.705 0.995 6.875 1.325 ;
        RECT 6.875 1.075 6.895 1.245 ;
        RECT 1.625 2.110 1.795 2.465 ;
        RECT 2.075 2.110 2.245 2.465 ;
        RECT 2.915 2.110 3.085 2.465 ;
        RECT 3.855 2.110 4.025 2.465 ;
        RECT 4.695 2.110 4.865 2.465 ;
        RECT 5.115 2.135 5.285 2.465 ;
        RECT 0.655 2.255 0.985 2.635 ;
        RECT 2.415 2.255 2.745 2.635 ;
        RECT 3.355 2.255 3.685 2.635 ;
        RECT 4.195 2.255 4.525 2.635 ;
        RECT 6.380 2.255 6.710 2.635 ;
        RECT 0.000 2.635 7.360 2.805 ;
      LAYER met1 ;
        RECT 1.595 0.380 1.825 0.670 ;
        RECT 2.045 0.380 2.275 0.455 ;
        RECT 2.885 0.380 3.115 0.670 ;
        RECT 3.825 0.380 4.055 0.455 ;
        RECT 4.665 0.380 4.895 0.670 ;
        RECT 5.055 0.380 5.345 0.565 ;
        RECT 5.345 0.425 6.740 0.565 ;
        RECT 6.740 0.425 6.880 1.015 ;
        RECT 0.500 0.440 0.640 0.455 ;
        RECT 0.500 0.455 1.595 0.595 ;
        RECT 2.045 0.455 2.885 0.595 ;
        RECT 3.825 0.455 4.665 0.595 ;
        RECT 5.055 0.565 5.345 0.610 ;
        RECT 0.500 0.595 0.640 0.860 ;
        RECT 2.045 0.595 2.275 0.670 ;
        RECT 3.825 0.595 4.055 0.670 ;
        RECT 4.845 0.815 5.135 1.045 ;
        RECT 0.455 0.860 4.845 1.000 ;
        RECT 0.455 1.000 0.685 1.305 ;
        RECT 6.695 1.015 6.925 1.305 ;
        RECT 0.500 1.305 0.640 2.125 ;
        RECT 6.740 1.305 6.880 2.295 ;
        RECT 1.595 2.050 1.825 2.340 ;
        RECT 2.045 2.050 2.275 2.125 ;
        RECT 2.885 2.050 3.115 2.340 ;
        RECT 3.825 2.050 4.055 2.125 ;
        RECT 4.665 2.050 4.895 2.340 ;
        RECT 5.055 2.110 5.345 2.155 ;
        RECT 0.500 2.125 1.595 2.265 ;
        RECT 2.045 2.125 2.885 2.265 ;
        RECT 3.825 2.125 4.665 2.265 ;
        RECT 5.055 2.155 5.345 2.340 ;
        RECT 5.345 2.155 6.740 2.295 ;
        RECT 0.500 2.265 0.640 2.280 ;
        RECT 2.045 2.265 2.275 2.340 ;
        RECT 3.825 2.265 4.055 2.340 ;
  END
END viafinger_hd__fa_1
END LIBRARY
