VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE zucas12t_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 4.80 ;
END zucas12t_site
END LIBRARY
