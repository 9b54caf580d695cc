VERSION 5.7 ;
MACRO garbled
  CLASS BLOCK ;
  SIZE 10.000 BY 5.000 ;
  PIN A
    PORT
      LAYER met2 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END A
END garbled
END LIBRARY
