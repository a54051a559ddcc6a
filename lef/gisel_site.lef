# written by gisel build (make views); edit the cell plans in gisel/, not this file
VERSION 5.8 ;

SITE gisel_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.07 ;
END gisel_site

SITE gisel_site_dbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 8.14 ;
END gisel_site_dbl

END LIBRARY
