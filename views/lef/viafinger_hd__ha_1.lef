VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO viafinger_hd__ha_1
  CLASS CORE ;
  FOREIGN viafinger_hd__ha_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.282000 ;
    PORT
      LAYER li1 ;
        RECT 3.525 1.000 3.695 1.330 ;
        RECT 1.205 1.105 3.525 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.282000 ;
    PORT
      LAYER li1 ;
        RECT 2.325 1.445 3.130 1.615 ;
    END
  END B
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.429000 ;
    PORT
      LAYER li1 ;
        RECT 0.180 0.255 0.350 0.585 ;
        RECT 0.085 0.415 0.180 1.965 ;
        RECT 0.180 0.585 0.255 1.795 ;
        RECT 0.180 1.795 0.350 2.465 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.429000 ;
    PORT
      LAYER li1 ;
        RECT 4.255 0.255 4.425 0.415 ;
        RECT 4.255 0.415 4.515 0.585 ;
        RECT 4.345 0.585 4.515 1.795 ;
        RECT 4.255 1.795 4.515 1.965 ;
        RECT 4.255 1.965 4.425 2.465 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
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
        RECT -0.190 1.305 4.790 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.600 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
        RECT 0.550 0.085 0.880 0.465 ;
        RECT 3.705 0.085 4.035 0.465 ;
        RECT 1.075 0.255 1.245 0.755 ;
        RECT 1.495 0.255 1.665 0.585 ;
        RECT 1.915 0.255 2.085 0.925 ;
        RECT 2.895 0.255 3.065 0.585 ;
        RECT 1.075 0.755 1.915 0.925 ;
        RECT 0.625 1.000 0.795 1.330 ;
        RECT 3.915 1.000 4.175 1.330 ;
        RECT 3.915 1.330 4.085 1.955 ;
        RECT 1.075 1.785 1.245 2.465 ;
        RECT 1.245 1.785 3.915 1.955 ;
        RECT 3.315 2.135 3.485 2.465 ;
        RECT 0.550 2.255 0.880 2.635 ;
        RECT 2.325 2.255 2.655 2.635 ;
        RECT 3.705 2.255 4.035 2.635 ;
        RECT 0.000 2.635 4.600 2.805 ;
      LAYER met1 ;
        RECT 1.435 0.385 1.725 0.615 ;
        RECT 2.835 0.385 3.125 0.570 ;
        RECT 3.125 0.430 3.470 0.570 ;
        RECT 2.835 0.570 3.125 0.615 ;
        RECT 3.330 0.570 3.470 2.105 ;
        RECT 1.510 0.615 1.650 1.755 ;
        RECT 0.595 1.020 0.825 1.310 ;
        RECT 0.640 1.310 0.780 2.150 ;
        RECT 1.435 1.755 1.725 1.985 ;
        RECT 3.255 2.105 3.545 2.335 ;
        RECT 0.640 2.150 3.255 2.290 ;
  END
END viafinger_hd__ha_1
END LIBRARY
