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
        RECT 0 20.25 30 21.75 ;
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
        RECT 0 -0.75 30 0.75 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 8.9 0.75 9.1 2.57 ;
      RECT 20.9 0.75 21.1 3.59 ;
      RECT 15.355 1.855 15.645 2.145 ;
      RECT 15.4 2.145 15.6 3.24 ;
      RECT 4.355 2.355 4.645 2.645 ;
      RECT 25.355 2.355 25.645 2.645 ;
      RECT 8.57 2.57 9.53 2.87 ;
      RECT 4.4 2.645 4.6 3.24 ;
      RECT 25.4 2.645 25.6 3.24 ;
      RECT 2.775 3.24 4.725 3.48 ;
      RECT 13.1 3.24 16.9 3.48 ;
      RECT 25.275 3.24 27.225 3.48 ;
      RECT 20.7 3.59 21.2 4.19 ;
      RECT 8.57 3.63 9.53 3.93 ;
      RECT 3.4 3.715 4.1 5.27 ;
      RECT 13.725 3.715 14.425 5.27 ;
      RECT 15.575 3.715 16.275 5.27 ;
      RECT 25.9 3.715 26.6 5.27 ;
      RECT 8.855 3.93 9.145 4.145 ;
      RECT 2.825 5.51 4.675 5.75 ;
      RECT 25.325 5.51 27.175 5.75 ;
      RECT 13.15 5.52 16.85 5.96 ;
      RECT 4.4 5.75 4.6 6.355 ;
      RECT 26.4 5.75 26.6 6.355 ;
      RECT 13.355 5.96 13.645 6.145 ;
      RECT 16.355 5.96 16.645 6.145 ;
      RECT 4.355 6.355 4.645 6.645 ;
      RECT 26.355 6.355 26.645 6.645 ;
      RECT 11.855 9.855 12.145 10.145 ;
      RECT 17.855 9.855 18.145 10.145 ;
      RECT 11.9 10.145 12.1 11.24 ;
      RECT 17.9 10.145 18.1 11.24 ;
      RECT 4.355 10.355 4.645 10.645 ;
      RECT 16.855 10.355 17.145 10.645 ;
      RECT 25.355 10.355 25.645 10.645 ;
      RECT 4.4 10.645 4.6 11.24 ;
      RECT 16.9 10.645 17.1 14.4 ;
      RECT 25.4 10.645 25.6 11.24 ;
      RECT 12.855 10.855 13.145 11.145 ;
      RECT 12.9 11.145 13.1 14.4 ;
      RECT 2.775 11.24 4.725 11.48 ;
      RECT 10.275 11.24 12.225 11.48 ;
      RECT 17.775 11.24 19.725 11.48 ;
      RECT 25.275 11.24 27.225 11.48 ;
      RECT 3.4 11.715 4.1 13.27 ;
      RECT 10.9 11.715 11.6 13.27 ;
      RECT 18.4 11.715 19.1 13.27 ;
      RECT 25.9 11.715 26.6 13.27 ;
      RECT 2.825 13.51 4.675 13.75 ;
      RECT 10.325 13.51 12.175 13.75 ;
      RECT 17.825 13.51 19.675 13.75 ;
      RECT 25.325 13.51 27.175 13.75 ;
      RECT 4.4 13.75 4.6 14.355 ;
      RECT 10.4 13.75 10.6 14.355 ;
      RECT 11.9 13.75 12.1 14.4 ;
      RECT 17.9 13.75 18.1 14.6 ;
      RECT 19.4 13.75 19.6 14.355 ;
      RECT 25.4 13.75 25.6 14.355 ;
      RECT 4.355 14.355 4.645 14.645 ;
      RECT 10.355 14.355 10.645 14.645 ;
      RECT 19.355 14.355 19.645 14.645 ;
      RECT 25.355 14.355 25.645 14.645 ;
      RECT 11.9 14.4 13.1 14.6 ;
      RECT 16.9 14.4 17.9 14.6 ;
      RECT 12.4 14.6 12.6 15.355 ;
      RECT 17.4 14.6 17.6 15.355 ;
      RECT 11.355 15.355 11.645 15.645 ;
      RECT 12.355 15.355 12.645 15.645 ;
      RECT 17.355 15.355 17.645 15.645 ;
      RECT 18.355 15.355 18.645 15.645 ;
      RECT 11.4 15.645 11.6 17.57 ;
      RECT 18.4 15.645 18.6 17.57 ;
      RECT 10.77 17.57 11.73 17.87 ;
      RECT 18.27 17.57 19.23 17.87 ;
      RECT 10.77 19.03 11.73 19.33 ;
      RECT 18.27 19.03 19.23 19.33 ;
      RECT 10.9 19.33 11.1 20.25 ;
      RECT 18.4 19.33 18.6 20.25 ;
    LAYER Metal2 ;
      RECT 14.855 1.855 15.145 1.9 ;
      RECT 15.355 1.855 15.645 2.145 ;
      RECT 14.855 1.9 15.355 2.1 ;
      RECT 14.855 2.1 15.145 2.145 ;
      RECT 4.355 2.355 4.645 2.645 ;
      RECT 25.355 2.355 25.645 2.645 ;
      RECT 4.4 2.645 4.6 3.1 ;
      RECT 25.4 2.645 25.6 3.1 ;
      RECT 4.6 2.9 5.355 3.1 ;
      RECT 24.645 2.9 25.4 3.1 ;
      RECT 2.825 3.715 4.675 5.27 ;
      RECT 13.15 3.715 16.85 5.27 ;
      RECT 25.325 3.715 27.175 5.27 ;
      RECT 8.855 3.855 9.145 3.9 ;
      RECT 8.855 3.9 13.15 4.1 ;
      RECT 8.855 4.1 9.145 4.145 ;
      RECT 4.4 5.27 4.6 5.9 ;
      RECT 25.4 5.27 25.6 6.1 ;
      RECT 13.355 5.855 13.645 6.145 ;
      RECT 16.355 5.855 16.645 5.9 ;
      RECT 4.4 5.9 13.355 6.1 ;
      RECT 16.355 5.9 16.645 6.145 ;
      RECT 16.645 5.9 25.4 6.1 ;
      RECT 4.355 6.355 4.645 6.4 ;
      RECT 10.355 6.355 10.645 6.645 ;
      RECT 26.355 6.355 26.645 6.4 ;
      RECT 26.855 6.355 27.145 6.645 ;
      RECT 4.355 6.4 10.355 6.6 ;
      RECT 26.355 6.4 26.855 6.6 ;
      RECT 4.355 6.6 4.645 6.645 ;
      RECT 26.355 6.6 26.645 6.645 ;
      RECT 11.855 9.855 12.145 10.145 ;
      RECT 17.855 9.855 18.145 10.145 ;
      RECT 12.145 9.9 12.355 10.1 ;
      RECT 17.645 9.9 17.855 10.1 ;
      RECT 4.355 10.355 4.645 10.4 ;
      RECT 16.855 10.355 17.145 10.645 ;
      RECT 25.355 10.355 25.645 10.645 ;
      RECT 4.355 10.4 16.855 10.6 ;
      RECT 17.4 10.4 25.355 10.6 ;
      RECT 4.355 10.6 4.645 10.645 ;
      RECT 17.4 10.6 17.6 11.1 ;
      RECT 12.855 10.855 13.145 10.9 ;
      RECT 12.855 10.9 13.145 11.145 ;
      RECT 13.145 10.9 17.4 11.1 ;
      RECT 2.825 11.715 4.675 13.27 ;
      RECT 10.325 11.715 12.175 13.27 ;
      RECT 17.825 11.715 19.675 13.27 ;
      RECT 25.325 11.715 27.175 13.27 ;
      RECT 11.9 13.27 12.1 13.9 ;
      RECT 17.9 13.27 18.1 14.1 ;
      RECT 11.9 13.9 17.9 14.1 ;
      RECT 4.355 14.355 4.645 14.4 ;
      RECT 10.355 14.355 10.645 14.645 ;
      RECT 19.355 14.355 19.645 14.4 ;
      RECT 25.355 14.355 25.645 14.645 ;
      RECT 4.355 14.4 10.355 14.6 ;
      RECT 19.355 14.4 25.355 14.6 ;
      RECT 4.355 14.6 4.645 14.645 ;
      RECT 19.355 14.6 19.645 14.645 ;
      RECT 4.355 14.855 4.645 14.9 ;
      RECT 25.355 14.855 25.645 15.145 ;
      RECT 4.355 14.9 25.355 15.1 ;
      RECT 4.355 15.1 4.645 15.145 ;
      RECT 11.355 15.355 11.645 15.645 ;
      RECT 18.355 15.355 18.645 15.645 ;
      RECT 11.645 15.4 12.355 15.6 ;
      RECT 17.645 15.4 18.355 15.6 ;
    LAYER Metal3 ;
      RECT 10.355 6.355 10.645 6.645 ;
      RECT 26.855 6.355 27.145 6.645 ;
      RECT 10.4 6.645 10.6 11.855 ;
      RECT 26.9 6.645 27.1 11.855 ;
      RECT 10.355 11.855 10.645 12.145 ;
      RECT 26.855 11.855 27.145 12.145 ;
      RECT 4.355 12.855 4.645 13.145 ;
      RECT 25.355 12.855 25.645 13.145 ;
      RECT 4.4 13.145 4.6 14.855 ;
      RECT 25.4 13.145 25.6 14.855 ;
      RECT 4.355 14.855 4.645 15.145 ;
      RECT 25.355 14.855 25.645 15.145 ;
  END
END cml_latch

END LIBRARY
