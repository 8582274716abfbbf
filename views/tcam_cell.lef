VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tcam_cell
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN tcam_cell 0 0 ;
  SIZE 7.66 BY 5.38 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.16 7.66 0.16 ;
        RECT 0 5.22 7.66 5.54 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.6 7.66 2.78 ;
    END
  END VDD
  PIN WLA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.43 7.66 1.63 ;
    END
  END WLA
  PIN WLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.75 7.66 3.95 ;
    END
  END WLB
  PIN SH
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.155 0 0.355 5.38 ;
    END
  END SH
  PIN SL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.475 0 3.675 5.38 ;
    END
  END SL
  PIN ML
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.2 7.66 0.4 ;
    END
  END ML
  PIN MG
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.365 7.66 4.565 ;
    END
  END MG
  OBS
    LAYER Metal1 ;
      RECT 0 0 7.66 5.38 ;
    LAYER Metal2 ;
      RECT 0.57 0.955 0.77 1.675 ;
      RECT 0.57 3.705 0.77 4.425 ;
      RECT 3.06 0.955 3.26 1.675 ;
      RECT 3.06 3.705 3.26 4.425 ;
      RECT 7.305 0.155 7.505 0.875 ;
      RECT 5.135 4.505 5.335 5.225 ;
      RECT 6.475 0.585 6.675 4.61 ;
      RECT 4.305 0.585 4.505 4.795 ;
      RECT 0.985 2.545 1.185 4.02 ;
      RECT 5.55 1.7 5.75 2.835 ;
    LAYER Metal3 ;
      RECT 0.11 4.98 5.38 5.18 ;
      RECT 0.94 2.59 5.795 2.79 ;
  END
END tcam_cell

END LIBRARY
