# case: a RECT with a word in it, which OpenROAD's LEF reader refuses
VERSION 5.7 ;
MACRO fx_garbled
  CLASS CORE ;
  SIZE 0.920 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 abc 0.775 1.275 ;
    END
  END A
END fx_garbled
END LIBRARY
