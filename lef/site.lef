VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE mostrand_hv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 6.720 ;
END mostrand_hv

END LIBRARY
