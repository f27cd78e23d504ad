# Test case: furl_rzdfxtp_1 widened to one site past the widest tap gap of the sky130hd rows (60 sites).
VERSION 5.7 ;
MACRO furl_rzdfxtp_1
  CLASS CORE ;
  FOREIGN furl_rzdfxtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 27.600 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.305 1.360 12.475 1.690 ;
    END
  END CLK
  PIN CLK_DEL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 21.345 0.765 21.515 2.290 ;
    END
  END CLK_DEL
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 17.565 1.360 17.735 1.690 ;
    END
  END D
  PIN RESTORE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 25.515 0.765 25.685 1.095 ;
    END
  END RESTORE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 27.600 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 27.600 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 27.790 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 27.600 2.960 ;
    END
  END VPWR
  PIN ERROR_L
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.255 0.345 2.465 ;
    END
  END ERROR_L
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.200 0.255 7.370 2.465 ;
    END
  END Q
END furl_rzdfxtp_1
END LIBRARY
