VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE knit_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.040 ;
END knit_site

END LIBRARY
