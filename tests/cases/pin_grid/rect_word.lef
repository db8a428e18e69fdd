# case: a RECT with a word in it
MACRO fx_word
  SIZE 0.920 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.230 abc 0.400 1.360 ;
    END
  END A
END fx_word
