# case: a signal pin with no li1 rect; the grid point is covered on met1 only
MACRO fx_met1
  SIZE 0.920 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.230 1.190 0.400 1.360 ;
    END
  END A
END fx_met1
