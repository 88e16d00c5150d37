VERSION 5.7 ;
SITE UbexSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 10.08 ;
END UbexSite
END LIBRARY
