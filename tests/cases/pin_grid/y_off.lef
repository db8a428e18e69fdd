# case: pin A y 1.195..1.365, 5 nm above the track at y 1.19
MACRO fx_yoff
  SIZE 0.920 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.230 1.195 0.400 1.365 ;
    END
  END A
END fx_yoff
