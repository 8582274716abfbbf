VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO two_devices
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN two_devices 0.27 0.52 ;
  SIZE 5 BY 4 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.52 0.27 1.72 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.67 2.02 5 2.32 ;
    END
  END OUT
  OBS
    LAYER Metal1 ;
      RECT 0 0 5 4 ;
    LAYER Metal2 ;
      RECT 0 1.52 5 1.72 ;
    LAYER Metal3 ;
      RECT 1.27 0 1.47 4 ;
  END
END two_devices

END LIBRARY
