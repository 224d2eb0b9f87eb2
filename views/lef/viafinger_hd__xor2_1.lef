VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO viafinger_hd__xor2_1
  CLASS CORE ;
  FOREIGN viafinger_hd__xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.492000 ;
    PORT
      LAYER li1 ;
        RECT 0.975 1.075 1.305 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.492000 ;
    PORT
      LAYER li1 ;
        RECT 0.400 0.995 0.570 1.455 ;
        RECT 2.025 0.995 2.195 1.625 ;
        RECT 0.400 1.455 2.025 1.625 ;
    END
  END B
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
    ANTENNADIFFAREA 0.871000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.255 2.615 1.625 ;
        RECT 2.615 1.455 3.035 1.625 ;
        RECT 2.865 1.625 3.035 2.465 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 0.110 0.085 0.440 0.465 ;
        RECT 0.980 0.085 1.310 0.465 ;
        RECT 2.785 0.085 3.115 0.465 ;
        RECT 0.610 0.255 0.780 0.805 ;
        RECT 2.785 0.635 3.115 1.245 ;
        RECT 0.190 1.795 0.360 2.465 ;
        RECT 1.505 1.795 2.445 1.965 ;
        RECT 2.445 1.795 2.615 2.465 ;
        RECT 1.505 1.965 1.675 2.465 ;
        RECT 0.980 2.255 1.310 2.635 ;
        RECT 1.945 2.255 2.275 2.635 ;
        RECT 0.000 2.635 3.220 2.805 ;
      LAYER met1 ;
        RECT 2.835 0.575 3.065 0.865 ;
        RECT 0.550 0.605 0.840 0.650 ;
        RECT 0.415 0.650 2.835 0.790 ;
        RECT 0.415 0.790 0.840 0.835 ;
        RECT 0.415 0.835 0.555 1.765 ;
        RECT 0.130 1.765 0.555 1.950 ;
        RECT 0.130 1.950 0.420 1.995 ;
  END
END viafinger_hd__xor2_1
END LIBRARY
