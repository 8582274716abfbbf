VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair 0 0 ;
  SIZE 13.19 BY 6.005 ;
  SYMMETRY X Y ;
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.02 1.885 12.17 2.085 ;
    END
  END S
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.02 1.475 12.17 1.675 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.02 1.065 12.17 1.265 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.02 4.33 12.17 4.53 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.02 4.74 12.17 4.94 ;
    END
  END GB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.27 0.27 12.92 0.57 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0 0 13.19 6.005 ;
    LAYER Metal2 ;
      RECT 1.02 2.295 12.17 2.495 ;
      RECT 1.02 1.885 12.17 2.085 ;
      RECT 1.02 1.475 12.17 1.675 ;
      RECT 1.02 1.065 12.17 1.265 ;
      RECT 1.02 3.92 12.17 4.12 ;
      RECT 1.02 4.33 12.17 4.53 ;
      RECT 1.02 4.74 12.17 4.94 ;
      RECT 0.275 2.295 1.165 2.495 ;
      RECT 12.025 2.295 12.915 2.495 ;
      RECT 0.275 3.92 1.165 4.12 ;
      RECT 12.025 3.92 12.915 4.12 ;
  END
END pair

END LIBRARY
