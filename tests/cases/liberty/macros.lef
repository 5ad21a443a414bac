VERSION 5.7 ;
MACRO with_size
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
END with_size
MACRO without_size
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
END without_size
MACRO bad_size
  SIZE 0.460 2.720 ;
END bad_size
END LIBRARY
