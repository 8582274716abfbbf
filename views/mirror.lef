VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror 0 0 ;
  SIZE 18.675 BY 4.78 ;
  SYMMETRY X Y ;
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.02 1.475 17.16 1.675 ;
    END
  END OUT
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.02 1.065 17.655 1.265 ;
    END
  END IN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.27 0.27 18.405 0.57 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0 0 18.675 4.78 ;
    LAYER Metal2 ;
      RECT 1.02 1.885 17.16 2.085 ;
      RECT 1.02 1.475 17.16 1.675 ;
      RECT 1.02 1.065 17.655 1.265 ;
      RECT 1.02 3.51 17.655 3.71 ;
      RECT 0.275 1.885 1.165 2.085 ;
      RECT 17.015 1.885 18.4 2.085 ;
    LAYER Metal3 ;
      RECT 17.41 1.02 17.61 3.755 ;
  END
END mirror

END LIBRARY
