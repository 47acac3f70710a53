# LEF macro without a SIZE statement
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO read_sized
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.46 BY 2.72 ;
  PIN A
    DIRECTION INPUT ;
  END A
END read_sized

MACRO read_unsized
  CLASS CORE ;
  ORIGIN 0 0 ;
  PIN A
    DIRECTION INPUT ;
  END A
END read_unsized

END LIBRARY
