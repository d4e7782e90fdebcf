# Written by gentle/site.tcl from tech/slice.tcl; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE gentle_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.780 ;
END gentle_site

END LIBRARY
