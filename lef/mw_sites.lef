VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE mw_dbl
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.46 BY 5.44 ;
END mw_dbl

END LIBRARY
