VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO other
  CLASS BLOCK ;
  SIZE 10 BY 10 ;
  PIN STRAY
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 0 0 1 1 ;
    END
  END STRAY
END other

MACRO toy
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 40 BY 20 ;
  PIN AVSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0 0 40 2 ;
    END
    PORT
      LAYER met4 ;
        RECT 0 18 40 20 ;
    END
  END AVSS
  PIN CODE[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39 5 40 5.3 ;
    END
  END CODE[0]
  PIN CODE[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39 9 40 9.3 ;
    END
  END CODE[1]
  # PIN COMMENTED
  PIN READY
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 39 13 40 13.3 ;
    END
  END READY
  OBS
    LAYER met1 ;
      RECT 2 2 38 18 ;
    LAYER met2 ;
      RECT 2 2 38 18 ;
  END
END toy

END LIBRARY
