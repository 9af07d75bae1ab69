VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO kcase
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kcase 0 0 ;
  SIZE 7.5 BY 14 ;
  SYMMETRY X Y ;
  SITE agil_test ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.25 3 6.75 3.29 ;
    END
  END D
  PIN GND
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 13.25 7.5 14.75 ;
    END
  END GND
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.25 5.3 6.75 5.7 ;
    END
  END Q
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.75 7.5 0.75 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.64 0.75 1.14 1.29 ;
      RECT 3.605 3 3.895 4.24 ;
      RECT 2.775 4.24 4.725 4.48 ;
      RECT 3.4 4.715 4.1 6.27 ;
      RECT 2.825 6.51 4.675 6.75 ;
      RECT 3.65 6.75 3.85 10.57 ;
      RECT 3.27 10.57 4.23 10.87 ;
      RECT 3.27 12.03 4.23 12.33 ;
      RECT 3.65 12.33 3.85 13.25 ;
    LAYER Metal2 ;
      RECT 3.605 3 6.25 3.29 ;
      RECT 2.825 4.715 4.675 6.27 ;
      RECT 4.675 5.3 6.25 5.7 ;
  END
END kcase

END LIBRARY
