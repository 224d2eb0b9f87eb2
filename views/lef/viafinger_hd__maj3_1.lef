VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO viafinger_hd__maj3_1
  CLASS CORE ;
  FOREIGN viafinger_hd__maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.234000 ;
    PORT
      LAYER li1 ;
        RECT 0.915 0.995 1.085 1.295 ;
        RECT 1.085 1.125 2.615 1.295 ;
        RECT 2.615 1.125 2.945 1.615 ;
        RECT 0.915 1.295 1.085 1.325 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.234000 ;
    PORT
      LAYER li1 ;
        RECT 3.115 0.765 3.285 1.955 ;
        RECT 1.315 1.465 1.645 1.635 ;
        RECT 1.445 1.635 1.645 1.785 ;
        RECT 1.445 1.785 3.115 1.955 ;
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
        RECT 0.000 -0.240 3.680 0.240 ;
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
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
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
        RECT 0.000 -0.085 3.680 0.085 ;
        RECT 0.605 0.085 0.935 0.465 ;
        RECT 2.825 0.085 3.155 0.465 ;
        RECT 1.575 0.255 1.745 0.585 ;
        RECT 2.255 0.255 2.425 0.595 ;
        RECT 3.325 0.255 3.495 0.595 ;
        RECT 1.105 0.415 1.275 0.805 ;
        RECT 1.275 0.415 1.575 0.585 ;
        RECT 0.525 0.635 1.105 0.805 ;
        RECT 0.525 0.805 0.695 1.915 ;
        RECT 0.435 0.995 0.525 1.325 ;
        RECT 0.525 1.915 1.105 2.085 ;
        RECT 1.105 1.915 1.275 2.305 ;
        RECT 2.255 2.125 2.425 2.465 ;
        RECT 3.325 2.125 3.495 2.465 ;
        RECT 1.275 2.135 1.575 2.305 ;
        RECT 1.575 2.135 1.745 2.465 ;
        RECT 0.605 2.255 0.935 2.635 ;
        RECT 2.825 2.255 3.155 2.635 ;
        RECT 0.000 2.635 3.680 2.805 ;
      LAYER met1 ;
        RECT 2.195 0.395 2.485 0.440 ;
        RECT 3.265 0.395 3.555 0.625 ;
        RECT 2.195 0.440 3.265 0.580 ;
        RECT 2.195 0.580 2.485 0.625 ;
        RECT 2.195 2.095 2.485 2.140 ;
        RECT 3.265 2.095 3.555 2.325 ;
        RECT 2.195 2.140 3.265 2.280 ;
        RECT 2.195 2.280 2.485 2.325 ;
  END
END viafinger_hd__maj3_1
END LIBRARY
