VERSION 5.7 ;
SITE alkeep_site
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 4.080 ;
END alkeep_site
END LIBRARY
