# case: a LEF that parses but holds no MACRO
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
END LIBRARY
