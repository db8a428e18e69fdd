# case: a MACRO with no END
MACRO fx_open
  SIZE 0.920 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.230 1.190 0.400 1.360 ;
    END
  END A
