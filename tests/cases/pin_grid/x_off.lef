# case: pin A x 0.235..0.405, 5 nm right of the track at x 0.23
MACRO fx_xoff
  SIZE 0.920 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.235 1.190 0.405 1.360 ;
    END
  END A
END fx_xoff
