VERSION 5.8 ;
MACRO TESTINV
  CLASS CORE ;
  SIZE 0.162 BY 0.27 ;
END TESTINV
MACRO BROKEN
  SIZE 0.2 0.27 ;
END BROKEN
END LIBRARY
