# case: pin A x 0.055..0.225, 5 nm left of the track at x 0.23
MACRO fx_xofflow
  SIZE 0.920 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.055 1.190 0.225 1.360 ;
    END
  END A
END fx_xofflow
