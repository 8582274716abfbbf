VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair 0 0 ;
  SIZE 13.19 BY 6.825 ;
  SYMMETRY X Y ;
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.02 2.705 12.17 2.905 ;
    END
  END S
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.02 1.885 12.17 2.085 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.02 1.475 12.17 1.675 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.02 4.74 12.17 4.94 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.02 5.15 12.17 5.35 ;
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
      RECT 0 0 13.19 6.825 ;
    LAYER Metal2 ;
      RECT 1.02 2.705 12.17 2.905 ;
      RECT 1.02 2.295 12.17 2.495 ;
      RECT 1.02 1.885 12.17 2.085 ;
      RECT 1.02 1.475 12.17 1.675 ;
      RECT 1.02 1.065 12.17 1.265 ;
      RECT 1.02 4.33 12.17 4.53 ;
      RECT 1.02 4.74 12.17 4.94 ;
      RECT 1.02 5.15 12.17 5.35 ;
      RECT 1.02 5.56 12.17 5.76 ;
      RECT 0.275 2.295 1.165 2.495 ;
      RECT 12.025 2.295 12.915 2.495 ;
      RECT 0.275 1.065 1.165 1.265 ;
      RECT 12.025 1.065 12.915 1.265 ;
      RECT 0.275 4.33 1.165 4.53 ;
      RECT 12.025 4.33 12.915 4.53 ;
      RECT 0.275 5.56 1.165 5.76 ;
      RECT 12.025 5.56 12.915 5.76 ;
  END
END pair

END LIBRARY
