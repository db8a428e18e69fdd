# case: every signal pin covers a track point, on an edge from either side; power pins off li1
VERSION 5.7 ;
MACRO fx_on
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.230 1.190 0.400 1.360 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.520 1.020 0.690 1.190 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.935 0.300 1.100 0.400 ;
        RECT 1.070 1.400 1.250 1.530 ;
    END
  END X
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.070 1.400 1.250 1.530 ;
        RECT 0.935 0.300 1.100 0.400 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.100 0.100 0.200 0.200 ;
  END
END fx_on
END LIBRARY
