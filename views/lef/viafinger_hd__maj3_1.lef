VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO viafinger_hd__maj3_1
  CLASS CORE ;
  FOREIGN viafinger_hd__maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.234000 ;
    PORT
      LAYER li1 ;
        RECT 0.915 0.995 1.085 1.295 ;
        RECT 1.085 1.125 2.155 1.295 ;
        RECT 2.155 1.125 2.485 1.615 ;
        RECT 0.915 1.295 1.085 1.325 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.234000 ;
    PORT
      LAYER li1 ;
        RECT 2.655 0.765 2.825 1.955 ;
        RECT 1.315 1.465 1.645 1.635 ;
        RECT 1.445 1.635 1.645 1.785 ;
        RECT 1.445 1.785 2.655 1.955 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER li1 ;
        RECT 1.660 0.765 2.065 0.955 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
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
        RECT -0.190 1.305 3.410 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.429000 ;
    PORT
      LAYER li1 ;
        RECT 0.185 0.255 0.355 0.585 ;
        RECT 0.085 0.415 0.185 1.965 ;
        RECT 0.185 0.585 0.255 1.795 ;
        RECT 0.185 1.795 0.355 2.465 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 0.605 0.085 0.935 0.465 ;
        RECT 2.365 0.085 2.695 0.465 ;
        RECT 1.575 0.255 1.745 0.585 ;
        RECT 2.025 0.255 2.195 0.595 ;
        RECT 2.865 0.255 3.035 0.595 ;
        RECT 1.105 0.415 1.275 0.805 ;
        RECT 1.275 0.415 1.575 0.585 ;
        RECT 0.525 0.635 1.105 0.805 ;
        RECT 0.525 0.805 0.695 1.915 ;
        RECT 0.435 0.995 0.525 1.325 ;
        RECT 0.525 1.915 1.105 2.085 ;
        RECT 1.105 1.915 1.275 2.305 ;
        RECT 2.025 2.125 2.195 2.465 ;
        RECT 2.865 2.125 3.035 2.465 ;
        RECT 1.275 2.135 1.575 2.305 ;
        RECT 1.575 2.135 1.745 2.465 ;
        RECT 0.605 2.255 0.935 2.635 ;
        RECT 2.365 2.255 2.695 2.635 ;
        RECT 0.000 2.635 3.220 2.805 ;
      LAYER met1 ;
        RECT 1.965 0.395 2.255 0.440 ;
        RECT 2.805 0.395 3.095 0.625 ;
        RECT 1.965 0.440 2.805 0.580 ;
        RECT 1.965 0.580 2.255 0.625 ;
        RECT 1.965 2.095 2.255 2.140 ;
        RECT 2.805 2.095 3.095 2.325 ;
        RECT 1.965 2.140 2.805 2.280 ;
        RECT 1.965 2.280 2.255 2.325 ;
  END
END viafinger_hd__maj3_1
END LIBRARY
