VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO viafinger_hd__inv_1
  CLASS CORE ;
  FOREIGN viafinger_hd__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.565 0.995 0.735 1.325 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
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
        RECT -0.190 1.305 1.570 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.429000 ;
    PORT
      LAYER li1 ;
        RECT 0.815 0.255 0.985 0.585 ;
        RECT 0.985 0.415 1.295 0.585 ;
        RECT 1.125 0.585 1.295 1.795 ;
        RECT 0.815 1.795 1.295 1.965 ;
        RECT 0.815 1.965 0.985 2.465 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.315 0.085 0.645 0.465 ;
        RECT 0.315 2.255 0.645 2.635 ;
        RECT 0.000 2.635 1.380 2.805 ;
  END
END viafinger_hd__inv_1
END LIBRARY
