VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_latch
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_latch 0 0 ;
  SIZE 30 BY 21 ;
  SYMMETRY X Y ;
  SITE AGILSite ;
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.355 2.855 24.645 3.145 ;
    END
  END CLK_N
  PIN CLK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.355 2.855 5.645 3.145 ;
    END
  END CLK_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.355 9.855 17.645 10.145 ;
    END
  END D_N
  PIN D_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.355 9.855 12.645 10.145 ;
    END
  END D_P
  PIN GND
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 18.75 30 23.25 ;
    END
  END GND
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.355 15.355 12.645 15.645 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.355 15.355 17.645 15.645 ;
    END
  END Q_P
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.75 30 2.25 ;
    END
  END VB
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -2.25 30 2.25 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 8.57 2.25 9.53 2.37 ;
      RECT 4.355 2.855 4.645 3.145 ;
      RECT 15.855 2.855 16.145 3.145 ;
      RECT 25.355 2.855 25.645 3.145 ;
      RECT 8.4 3.13 9.6 4.33 ;
      RECT 4.4 3.145 4.6 3.74 ;
      RECT 15.9 3.145 16.1 3.74 ;
      RECT 25.4 3.145 25.6 3.74 ;
      RECT 2.775 3.74 4.725 3.98 ;
      RECT 13.1 3.74 16.9 3.98 ;
      RECT 25.275 3.74 27.225 3.98 ;
      RECT 3.4 4.215 4.1 5.77 ;
      RECT 13.725 4.215 14.425 5.77 ;
      RECT 15.575 4.215 16.275 5.77 ;
      RECT 25.9 4.215 26.6 5.77 ;
      RECT 2.825 6.01 5.1 7.21 ;
      RECT 24.9 6.01 27.175 7.21 ;
      RECT 12.9 6.02 16.85 7.22 ;
      RECT 11.855 9.855 12.145 10.145 ;
      RECT 17.855 9.855 18.145 10.145 ;
      RECT 11.9 10.145 12.1 11.74 ;
      RECT 17.9 10.145 18.1 11.74 ;
      RECT 4.355 10.855 4.645 11.145 ;
      RECT 13.355 10.855 13.645 11.145 ;
      RECT 16.355 10.855 16.645 11.145 ;
      RECT 25.355 10.855 25.645 11.145 ;
      RECT 4.4 11.145 4.6 11.74 ;
      RECT 13.4 11.145 13.6 15.355 ;
      RECT 16.4 11.145 16.6 14.855 ;
      RECT 25.4 11.145 25.6 11.74 ;
      RECT 2.775 11.74 4.725 11.98 ;
      RECT 10.275 11.74 12.225 11.98 ;
      RECT 17.775 11.74 19.725 11.98 ;
      RECT 25.275 11.74 27.225 11.98 ;
      RECT 3.4 12.215 4.1 13.77 ;
      RECT 10.9 12.215 11.6 13.77 ;
      RECT 18.4 12.215 19.1 13.77 ;
      RECT 25.9 12.215 26.6 13.77 ;
      RECT 2.825 14.01 5.1 15.21 ;
      RECT 10.325 14.01 12.175 15.21 ;
      RECT 17.825 14.01 19.675 15.21 ;
      RECT 24.9 14.01 27.175 15.21 ;
      RECT 16.355 14.855 16.645 15.145 ;
      RECT 13.355 15.355 13.645 15.645 ;
      RECT 10.77 16.67 12.1 17.87 ;
      RECT 17.9 16.67 19.23 17.87 ;
      RECT 10.9 17.87 11.645 18.1 ;
      RECT 18.355 17.87 19.1 18.1 ;
    LAYER Metal2 ;
      RECT 4.355 2.855 4.645 3.145 ;
      RECT 15.355 2.855 15.645 2.9 ;
      RECT 15.855 2.855 16.145 3.145 ;
      RECT 25.355 2.855 25.645 3.145 ;
      RECT 4.645 2.9 5.355 3.1 ;
      RECT 15.355 2.9 15.855 3.1 ;
      RECT 24.645 2.9 25.355 3.1 ;
      RECT 15.355 3.1 15.645 3.145 ;
      RECT 8.855 3.355 9.6 3.4 ;
      RECT 11.855 3.355 12.6 4.1 ;
      RECT 8.855 3.4 11.855 4.1 ;
      RECT 2.825 4.215 4.675 5.355 ;
      RECT 13.15 4.215 16.85 5.77 ;
      RECT 25.325 4.215 26.1 5.355 ;
      RECT 26.1 4.215 27.175 5.77 ;
      RECT 12.855 4.355 13.15 5.1 ;
      RECT 2.825 5.355 4.355 5.77 ;
      RECT 4.355 5.355 5.1 6.1 ;
      RECT 5.355 5.355 6.1 5.4 ;
      RECT 11.855 5.355 12.6 6.1 ;
      RECT 24.855 5.355 26.1 6.1 ;
      RECT 5.355 5.4 11.855 6.1 ;
      RECT 4.355 6.355 5.1 6.4 ;
      RECT 9.855 6.355 10.6 7.1 ;
      RECT 11.855 6.355 12.6 6.4 ;
      RECT 13.355 6.355 14.1 6.4 ;
      RECT 23.855 6.355 24.6 7.1 ;
      RECT 24.855 6.355 26.1 7.1 ;
      RECT 4.355 6.4 9.855 7.1 ;
      RECT 11.855 6.4 23.855 7.1 ;
      RECT 4.855 8.855 5.6 8.9 ;
      RECT 24.855 8.855 25.6 9.6 ;
      RECT 4.855 8.9 24.855 9.6 ;
      RECT 11.855 9.855 12.145 10.145 ;
      RECT 17.855 9.855 18.145 10.145 ;
      RECT 12.145 9.9 12.355 10.1 ;
      RECT 17.645 9.9 17.855 10.1 ;
      RECT 4.355 10.855 4.645 10.9 ;
      RECT 13.355 10.855 13.645 11.145 ;
      RECT 16.355 10.855 16.645 10.9 ;
      RECT 25.355 10.855 25.645 11.145 ;
      RECT 4.355 10.9 13.355 11.1 ;
      RECT 16.355 10.9 25.355 11.1 ;
      RECT 4.355 11.1 4.645 11.145 ;
      RECT 16.355 11.1 16.645 11.145 ;
      RECT 2.825 12.215 4.675 13.77 ;
      RECT 10.325 12.215 12.175 12.355 ;
      RECT 17.825 12.215 19.675 13.77 ;
      RECT 25.325 12.215 27.175 13.77 ;
      RECT 4.675 12.355 5.1 13.1 ;
      RECT 9.855 12.355 12.6 13.1 ;
      RECT 12.855 12.355 13.6 12.4 ;
      RECT 16.355 12.355 17.1 13.1 ;
      RECT 17.355 12.355 17.825 13.1 ;
      RECT 24.855 12.355 25.325 13.1 ;
      RECT 12.855 12.4 16.355 13.1 ;
      RECT 10.325 13.1 12.175 13.77 ;
      RECT 3.9 14.355 4.645 14.4 ;
      RECT 10.4 14.355 11.645 15.1 ;
      RECT 18.355 14.355 19.6 14.4 ;
      RECT 25.355 14.355 26.1 15.1 ;
      RECT 3.9 14.4 10.4 15.1 ;
      RECT 18.355 14.4 25.355 15.1 ;
      RECT 16.355 14.855 16.645 15.145 ;
      RECT 12.4 14.9 16.355 15.1 ;
      RECT 12.4 15.1 12.6 15.355 ;
      RECT 10.855 15.355 11.145 15.645 ;
      RECT 13.355 15.355 13.645 15.645 ;
      RECT 18.855 15.355 19.145 15.645 ;
      RECT 11.145 15.4 12.355 15.6 ;
      RECT 13.645 15.4 17.355 15.6 ;
      RECT 17.645 15.4 18.855 15.6 ;
      RECT 10.4 17.355 11.645 18.1 ;
      RECT 18.355 17.355 19.6 18.1 ;
    LAYER Metal3 ;
      RECT 15.4 2.25 15.6 2.855 ;
      RECT 15.355 2.855 15.645 3.145 ;
      RECT 11.855 3.355 12.6 4.1 ;
      RECT 12.6 3.4 13.1 4.1 ;
      RECT 12.4 4.1 13.1 5.1 ;
      RECT 13.1 4.355 13.6 5.1 ;
      RECT 4.355 5.355 5.1 5.4 ;
      RECT 5.355 5.355 6.1 6.1 ;
      RECT 11.855 5.355 12.6 6.1 ;
      RECT 24.855 5.355 25.6 6.1 ;
      RECT 4.355 5.4 5.355 6.1 ;
      RECT 23.9 5.4 24.6 6.355 ;
      RECT 24.6 5.4 24.855 6.1 ;
      RECT 11.9 6.1 12.6 6.355 ;
      RECT 9.855 6.355 10.6 7.1 ;
      RECT 11.855 6.355 12.6 7.1 ;
      RECT 23.855 6.355 24.6 7.1 ;
      RECT 24.855 6.355 25.6 7.1 ;
      RECT 9.9 7.1 10.6 12.355 ;
      RECT 24.9 7.1 25.6 12.355 ;
      RECT 4.855 8.855 5.6 9.6 ;
      RECT 24.855 8.855 24.9 9.6 ;
      RECT 4.9 9.6 5.6 12.355 ;
      RECT 4.355 12.355 5.6 13.1 ;
      RECT 9.855 12.355 10.6 13.1 ;
      RECT 11.855 12.355 12.6 12.4 ;
      RECT 12.855 12.355 13.6 13.1 ;
      RECT 16.355 12.355 17.1 12.4 ;
      RECT 17.355 12.355 18.1 13.1 ;
      RECT 24.855 12.355 25.6 13.1 ;
      RECT 11.855 12.4 12.855 13.1 ;
      RECT 16.355 12.4 17.355 13.1 ;
      RECT 10.4 14.355 11.145 15.1 ;
      RECT 18.855 14.355 19.6 15.1 ;
      RECT 10.4 15.1 11.1 17.355 ;
      RECT 18.9 15.1 19.6 17.355 ;
      RECT 11.1 15.355 11.145 15.645 ;
      RECT 18.855 15.355 18.9 15.645 ;
      RECT 10.4 17.355 11.145 18.1 ;
      RECT 18.855 17.355 19.6 18.1 ;
  END
END cml_latch

END LIBRARY
