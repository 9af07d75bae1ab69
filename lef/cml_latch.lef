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
        RECT 0 19.75 30 22.25 ;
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
        RECT 0 -1.25 30 1.25 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 8.57 1.25 9.53 1.37 ;
      RECT 20.7 1.25 21.2 1.69 ;
      RECT 16.355 1.855 16.645 2.145 ;
      RECT 8.4 2.13 9.6 3.33 ;
      RECT 16.4 2.145 16.6 3.24 ;
      RECT 4.355 2.355 4.645 2.645 ;
      RECT 25.355 2.355 25.645 2.645 ;
      RECT 4.4 2.645 4.6 3.24 ;
      RECT 25.4 2.645 25.6 3.24 ;
      RECT 2.775 3.24 4.725 3.48 ;
      RECT 13.1 3.24 16.9 3.48 ;
      RECT 25.275 3.24 27.225 3.48 ;
      RECT 3.4 3.715 4.1 5.27 ;
      RECT 13.725 3.715 14.425 5.27 ;
      RECT 15.575 3.715 16.275 5.27 ;
      RECT 25.9 3.715 26.6 5.27 ;
      RECT 2.825 5.51 5.1 6.71 ;
      RECT 24.9 5.51 27.175 6.71 ;
      RECT 12.9 5.52 16.85 6.72 ;
      RECT 11.855 9.855 12.145 10.145 ;
      RECT 17.855 9.855 18.145 10.145 ;
      RECT 11.9 10.145 12.1 11.24 ;
      RECT 17.9 10.145 18.1 11.24 ;
      RECT 4.355 10.355 4.645 10.645 ;
      RECT 25.355 10.355 25.645 10.645 ;
      RECT 4.4 10.645 4.6 11.24 ;
      RECT 25.4 10.645 25.6 11.24 ;
      RECT 2.775 11.24 4.725 11.48 ;
      RECT 10.275 11.24 12.225 11.48 ;
      RECT 17.775 11.24 19.725 11.48 ;
      RECT 25.275 11.24 27.225 11.48 ;
      RECT 3.4 11.715 4.1 13.27 ;
      RECT 10.9 11.715 11.6 13.27 ;
      RECT 18.4 11.715 19.1 13.27 ;
      RECT 25.9 11.715 26.6 13.27 ;
      RECT 2.825 13.51 5.1 14.71 ;
      RECT 10.325 13.51 12.6 14.71 ;
      RECT 17.4 13.51 19.675 14.71 ;
      RECT 24.9 13.51 27.175 14.71 ;
      RECT 10.4 17.17 11.145 18.6 ;
      RECT 11.145 17.17 11.73 18.37 ;
      RECT 18.27 17.17 18.855 18.37 ;
      RECT 18.855 17.17 19.6 18.6 ;
      RECT 10.77 19.53 11.73 19.75 ;
      RECT 18.27 19.53 19.23 19.75 ;
    LAYER Metal2 ;
      RECT 15.855 1.855 16.145 1.9 ;
      RECT 16.355 1.855 16.645 2.145 ;
      RECT 15.855 1.9 16.355 2.1 ;
      RECT 15.855 2.1 16.145 2.145 ;
      RECT 4.355 2.355 4.645 2.645 ;
      RECT 8.855 2.355 9.6 2.9 ;
      RECT 25.355 2.355 25.645 2.645 ;
      RECT 4.4 2.645 4.6 3.1 ;
      RECT 25.4 2.645 25.6 3.1 ;
      RECT 11.855 2.855 12.6 3.1 ;
      RECT 4.6 2.9 5.355 3.1 ;
      RECT 8.855 2.9 11.855 3.1 ;
      RECT 24.645 2.9 25.4 3.1 ;
      RECT 8.9 3.1 12.6 3.6 ;
      RECT 2.825 3.715 4.675 4.855 ;
      RECT 13.15 3.715 16.85 5.27 ;
      RECT 25.325 3.715 26.1 4.855 ;
      RECT 26.1 3.715 27.175 5.27 ;
      RECT 12.855 3.855 13.15 4.6 ;
      RECT 2.825 4.855 4.355 5.27 ;
      RECT 4.355 4.855 5.1 5.6 ;
      RECT 5.355 4.855 6.1 4.9 ;
      RECT 11.855 4.855 12.6 5.6 ;
      RECT 24.855 4.855 26.1 5.6 ;
      RECT 5.355 4.9 11.855 5.6 ;
      RECT 4.355 5.855 5.1 5.9 ;
      RECT 9.855 5.855 10.6 6.6 ;
      RECT 11.855 5.855 12.6 5.9 ;
      RECT 13.355 5.855 14.1 5.9 ;
      RECT 23.855 5.855 24.6 6.6 ;
      RECT 24.855 5.855 26.1 6.6 ;
      RECT 4.355 5.9 9.855 6.6 ;
      RECT 11.855 5.9 23.855 6.6 ;
      RECT 4.855 7.855 5.6 7.9 ;
      RECT 24.855 7.855 25.6 8.6 ;
      RECT 4.855 7.9 24.855 8.6 ;
      RECT 9.855 8.855 10.6 8.9 ;
      RECT 17.855 8.855 18.6 9.6 ;
      RECT 9.855 8.9 17.855 9.6 ;
      RECT 11.855 9.855 12.145 10.145 ;
      RECT 17.855 9.855 18.145 10.145 ;
      RECT 12.145 9.9 12.355 10.1 ;
      RECT 17.645 9.9 17.855 10.1 ;
      RECT 4.355 10.355 4.645 10.4 ;
      RECT 17.355 10.355 17.645 10.645 ;
      RECT 25.355 10.355 25.645 10.645 ;
      RECT 4.355 10.4 17.355 10.6 ;
      RECT 17.9 10.4 25.355 10.6 ;
      RECT 4.355 10.6 4.645 10.645 ;
      RECT 17.9 10.6 18.1 11.1 ;
      RECT 12.355 10.855 12.645 10.9 ;
      RECT 12.355 10.9 12.645 11.145 ;
      RECT 12.645 10.9 17.9 11.1 ;
      RECT 2.825 11.715 4.675 13.27 ;
      RECT 10.325 11.715 12.175 13.27 ;
      RECT 17.825 11.715 19.675 13.27 ;
      RECT 25.325 11.715 27.175 13.27 ;
      RECT 4.675 11.855 5.1 12.6 ;
      RECT 9.855 11.855 10.325 12.6 ;
      RECT 24.855 11.855 25.325 12.6 ;
      RECT 3.9 13.855 4.645 13.9 ;
      RECT 10.9 13.855 12.145 13.9 ;
      RECT 12.355 13.855 12.645 14.145 ;
      RECT 17.355 13.855 17.645 13.9 ;
      RECT 17.855 13.855 19.1 13.9 ;
      RECT 25.355 13.855 26.1 14.1 ;
      RECT 3.9 13.9 12.355 14.1 ;
      RECT 17.355 13.9 25.355 14.1 ;
      RECT 3.9 14.1 12.145 14.6 ;
      RECT 17.355 14.1 17.645 14.145 ;
      RECT 17.855 14.1 26.1 14.6 ;
      RECT 11.355 15.355 11.645 15.645 ;
      RECT 18.355 15.355 18.645 15.645 ;
      RECT 11.645 15.4 12.355 15.6 ;
      RECT 17.645 15.4 18.355 15.6 ;
      RECT 10.4 17.855 11.645 18.6 ;
      RECT 18.355 17.855 19.6 18.6 ;
    LAYER Metal3 ;
      RECT 11.855 2.855 12.6 3.6 ;
      RECT 12.6 2.9 13.1 3.6 ;
      RECT 12.4 3.6 13.1 4.6 ;
      RECT 13.1 3.855 13.6 4.6 ;
      RECT 4.355 4.855 5.1 4.9 ;
      RECT 5.355 4.855 6.1 5.6 ;
      RECT 11.855 4.855 12.6 5.6 ;
      RECT 24.855 4.855 25.6 5.6 ;
      RECT 4.355 4.9 5.355 5.6 ;
      RECT 23.9 4.9 24.6 5.855 ;
      RECT 24.6 4.9 24.855 5.6 ;
      RECT 11.9 5.6 12.6 5.855 ;
      RECT 9.855 5.855 10.6 6.6 ;
      RECT 11.855 5.855 12.6 6.6 ;
      RECT 23.855 5.855 24.6 6.6 ;
      RECT 24.855 5.855 25.6 6.6 ;
      RECT 9.9 6.6 10.6 11.855 ;
      RECT 24.9 6.6 25.6 11.855 ;
      RECT 4.855 7.855 5.6 8.6 ;
      RECT 24.855 7.855 24.9 8.6 ;
      RECT 4.9 8.6 5.6 11.855 ;
      RECT 9.855 8.855 9.9 9.6 ;
      RECT 17.855 8.855 18.6 9.6 ;
      RECT 17.9 9.6 18.6 11.855 ;
      RECT 17.355 10.355 17.645 10.645 ;
      RECT 17.4 10.645 17.6 13.855 ;
      RECT 12.355 10.855 12.645 11.145 ;
      RECT 12.4 11.145 12.6 13.855 ;
      RECT 4.355 11.855 5.6 12.6 ;
      RECT 9.855 11.855 10.6 12.6 ;
      RECT 17.855 11.855 18.6 12.6 ;
      RECT 24.855 11.855 25.6 12.6 ;
      RECT 10.9 13.855 11.645 14.6 ;
      RECT 12.355 13.855 12.645 14.145 ;
      RECT 17.355 13.855 17.645 14.145 ;
      RECT 18.355 13.855 19.1 14.6 ;
      RECT 10.9 14.6 11.6 17.855 ;
      RECT 18.4 14.6 19.1 17.855 ;
      RECT 11.6 15.355 11.645 15.645 ;
      RECT 18.355 15.355 18.4 15.645 ;
      RECT 10.9 17.855 11.645 18.6 ;
      RECT 18.355 17.855 19.1 18.6 ;
  END
END cml_latch

END LIBRARY
