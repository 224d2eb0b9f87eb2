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
    ANTENNAGATEAREA 0.525000 ;
    PORT
      LAYER li1 ;
        RECT 3.095 0.975 3.425 1.275 ;
        RECT 0.965 0.995 1.135 1.325 ;
        RECT 6.225 0.995 6.395 1.325 ;
      LAYER met1 ;
        RECT 0.905 1.075 1.195 1.120 ;
        RECT 3.115 1.075 3.405 1.120 ;
        RECT 6.165 1.075 6.455 1.305 ;
        RECT 0.905 1.120 6.165 1.260 ;
        RECT 0.905 1.260 1.195 1.305 ;
        RECT 3.115 1.260 3.405 1.305 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.525000 ;
    PORT
      LAYER li1 ;
        RECT 5.745 1.435 5.915 1.765 ;
        RECT 1.365 1.445 1.695 1.685 ;
        RECT 2.205 1.445 2.535 1.685 ;
        RECT 3.985 1.445 4.315 1.685 ;
      LAYER met1 ;
        RECT 1.385 1.415 1.675 1.460 ;
        RECT 2.225 1.415 2.515 1.460 ;
        RECT 4.005 1.415 4.295 1.460 ;
        RECT 5.685 1.415 5.975 1.645 ;
        RECT 1.385 1.460 5.685 1.600 ;
        RECT 1.385 1.600 1.675 1.645 ;
        RECT 2.225 1.600 2.515 1.645 ;
        RECT 4.005 1.600 4.295 1.645 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.379500 ;
    PORT
      LAYER li1 ;
        RECT 5.035 0.765 5.575 1.145 ;
        RECT 1.785 0.975 2.705 1.145 ;
        RECT 2.705 0.975 2.875 1.515 ;
        RECT 3.595 0.975 5.035 1.145 ;
        RECT 3.595 1.145 3.765 1.685 ;
        RECT 5.325 1.145 5.495 1.225 ;
        RECT 2.705 1.515 3.595 1.685 ;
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
        RECT 1.625 0.255 1.795 0.805 ;
        RECT 2.075 0.255 2.245 0.635 ;
        RECT 2.915 0.255 3.085 0.805 ;
        RECT 3.855 0.255 4.025 0.635 ;
        RECT 4.695 0.255 4.865 0.805 ;
        RECT 5.115 0.255 6.210 0.425 ;
        RECT 5.115 0.425 5.285 0.585 ;
        RECT 6.040 0.425 6.210 0.805 ;
        RECT 0.575 0.635 0.745 1.915 ;
        RECT 0.745 0.635 1.625 0.805 ;
        RECT 2.075 0.635 2.915 0.805 ;
        RECT 3.855 0.635 4.695 0.805 ;
        RECT 6.210 0.635 6.785 0.805 ;
        RECT 6.615 0.805 6.785 1.915 ;
        RECT 0.485 0.995 0.575 1.325 ;
        RECT 6.785 1.000 6.875 1.330 ;
        RECT 4.825 1.515 5.205 1.685 ;
        RECT 5.035 1.685 5.205 1.955 ;
        RECT 1.015 1.785 1.185 1.915 ;
        RECT 0.575 1.915 1.625 2.085 ;
        RECT 1.625 1.915 1.795 2.465 ;
        RECT 2.075 1.915 2.915 2.085 ;
        RECT 2.915 1.915 3.085 2.465 ;
        RECT 3.855 1.915 4.695 2.085 ;
        RECT 4.695 1.915 4.865 2.465 ;
        RECT 6.040 1.915 6.210 2.295 ;
        RECT 6.210 1.915 6.785 2.085 ;
        RECT 2.075 2.085 2.245 2.465 ;
        RECT 3.855 2.085 4.025 2.465 ;
        RECT 5.115 2.135 5.285 2.295 ;
        RECT 0.655 2.255 0.985 2.635 ;
        RECT 2.415 2.255 2.745 2.635 ;
        RECT 3.355 2.255 3.685 2.635 ;
        RECT 4.195 2.255 4.525 2.635 ;
        RECT 6.380 2.255 6.710 2.635 ;
        RECT 5.115 2.295 6.210 2.465 ;
        RECT 0.000 2.635 7.360 2.805 ;
      LAYER met1 ;
        RECT 0.955 1.755 1.245 1.800 ;
        RECT 4.975 1.755 5.265 1.985 ;
        RECT 0.955 1.800 4.975 1.940 ;
        RECT 0.955 1.940 1.245 1.985 ;
  END
END viafinger_hd__fa_1
END LIBRARY
