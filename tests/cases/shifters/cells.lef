VERSION 5.8 ;
MACRO UPS
  CLASS CORE ;
  SIZE 4.32 BY 7.56 ;
END UPS
MACRO NOSIZE
  CLASS CORE ;
END NOSIZE
END LIBRARY
