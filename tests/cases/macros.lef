VERSION 5.8 ;
MACRO SIZEDt
  CLASS CORE ;
  SIZE 0.5 BY 0.27 ;
  PIN A
    DIRECTION INPUT ;
  END A
END SIZEDt
MACRO NOSIZEt
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
END NOSIZEt
END LIBRARY
