VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_dff
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_dff 0 0 ;
  SIZE 60 BY 21 ;
  SYMMETRY X Y ;
  SITE AGILSite ;
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 46.855 2.855 47.145 3.145 ;
    END
  END CLK_N
  PIN CLK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.855 2.855 13.145 3.145 ;
    END
  END CLK_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 47.355 9.855 47.645 10.145 ;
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
        RECT 0 20.25 60 21.75 ;
    END
  END GND
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.355 15.355 27.645 15.645 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.355 15.355 32.645 15.645 ;
    END
  END Q_P
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.75 60 2.25 ;
    END
  END VB
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.75 60 0.75 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 16.4 0.75 16.6 2.57 ;
      RECT 29.9 0.75 30.1 3.59 ;
      RECT 42.9 0.75 43.1 2.57 ;
      RECT 4.355 1.855 4.645 2.145 ;
      RECT 13.855 1.855 14.145 2.145 ;
      RECT 20.855 1.855 21.145 2.145 ;
      RECT 37.355 1.855 37.645 2.145 ;
      RECT 45.855 1.855 46.145 2.145 ;
      RECT 55.355 1.855 55.645 2.145 ;
      RECT 4.4 2.145 4.6 3.24 ;
      RECT 13.9 2.145 14.1 2.355 ;
      RECT 20.9 2.145 21.1 3.24 ;
      RECT 37.4 2.145 37.6 3.24 ;
      RECT 45.9 2.145 46.1 2.855 ;
      RECT 55.4 2.145 55.6 3.24 ;
      RECT 11.855 2.355 12.145 2.645 ;
      RECT 13.855 2.355 14.145 2.645 ;
      RECT 47.855 2.355 48.145 2.645 ;
      RECT 16.27 2.57 17.23 2.87 ;
      RECT 42.77 2.57 43.73 2.87 ;
      RECT 11.9 2.645 12.1 3.24 ;
      RECT 47.9 2.645 48.1 3.24 ;
      RECT 45.855 2.855 46.145 3.145 ;
      RECT 2.775 3.24 4.725 3.48 ;
      RECT 10.275 3.24 12.225 3.48 ;
      RECT 20.6 3.24 24.4 3.48 ;
      RECT 35.6 3.24 39.4 3.48 ;
      RECT 47.775 3.24 49.725 3.48 ;
      RECT 55.275 3.24 57.225 3.48 ;
      RECT 29.75 3.59 30.25 4.19 ;
      RECT 16.27 3.63 17.23 3.93 ;
      RECT 42.77 3.63 43.73 3.93 ;
      RECT 3.4 3.715 4.1 5.27 ;
      RECT 10.9 3.715 11.6 5.27 ;
      RECT 21.225 3.715 21.925 5.27 ;
      RECT 23.075 3.715 23.775 5.27 ;
      RECT 36.225 3.715 36.925 5.27 ;
      RECT 38.075 3.715 38.775 5.27 ;
      RECT 48.4 3.715 49.1 5.27 ;
      RECT 55.9 3.715 56.6 5.27 ;
      RECT 16.855 3.93 17.145 4.145 ;
      RECT 42.855 3.93 43.145 4.145 ;
      RECT 2.825 5.51 4.675 5.75 ;
      RECT 10.325 5.51 12.175 5.75 ;
      RECT 47.825 5.51 49.675 5.75 ;
      RECT 55.325 5.51 57.175 5.75 ;
      RECT 20.65 5.52 24.35 5.96 ;
      RECT 35.65 5.52 39.35 5.96 ;
      RECT 4.4 5.75 4.6 6.355 ;
      RECT 11.9 5.75 12.1 9.355 ;
      RECT 47.9 5.75 48.1 6.355 ;
      RECT 55.9 5.75 56.1 6.355 ;
      RECT 20.855 5.96 21.145 6.145 ;
      RECT 23.855 5.96 24.145 6.145 ;
      RECT 35.9 5.96 36.1 6.355 ;
      RECT 38.9 5.96 39.1 6.855 ;
      RECT 4.355 6.355 4.645 6.645 ;
      RECT 35.855 6.355 36.145 6.645 ;
      RECT 47.855 6.355 48.145 6.645 ;
      RECT 55.855 6.355 56.145 6.645 ;
      RECT 38.855 6.855 39.145 7.145 ;
      RECT 11.855 9.355 12.145 9.645 ;
      RECT 11.855 9.855 12.145 10.145 ;
      RECT 19.355 9.855 19.645 10.145 ;
      RECT 40.355 9.855 40.645 10.145 ;
      RECT 47.855 9.855 48.145 10.145 ;
      RECT 11.9 10.145 12.1 11.24 ;
      RECT 19.4 10.145 19.6 11.24 ;
      RECT 40.4 10.145 40.6 11.24 ;
      RECT 47.9 10.145 48.1 11.24 ;
      RECT 4.355 10.355 4.645 10.645 ;
      RECT 25.355 10.355 25.645 10.645 ;
      RECT 34.355 10.355 34.645 10.645 ;
      RECT 55.355 10.355 55.645 10.645 ;
      RECT 4.4 10.645 4.6 11.24 ;
      RECT 25.4 10.645 25.6 11.24 ;
      RECT 34.4 10.645 34.6 11.24 ;
      RECT 55.4 10.645 55.6 11.24 ;
      RECT 2.775 11.24 4.725 11.48 ;
      RECT 10.275 11.24 12.225 11.48 ;
      RECT 17.775 11.24 19.725 11.48 ;
      RECT 25.275 11.24 27.225 11.48 ;
      RECT 32.775 11.24 34.725 11.48 ;
      RECT 40.275 11.24 42.225 11.48 ;
      RECT 47.775 11.24 49.725 11.48 ;
      RECT 55.275 11.24 57.225 11.48 ;
      RECT 26.9 11.48 27.1 11.9 ;
      RECT 32.9 11.48 33.1 11.9 ;
      RECT 3.4 11.715 4.1 13.27 ;
      RECT 10.9 11.715 11.6 13.27 ;
      RECT 18.4 11.715 19.1 13.27 ;
      RECT 25.9 11.715 26.6 13.27 ;
      RECT 33.4 11.715 34.1 13.27 ;
      RECT 40.9 11.715 41.6 13.27 ;
      RECT 48.4 11.715 49.1 13.27 ;
      RECT 55.9 11.715 56.6 13.27 ;
      RECT 26.9 11.9 27.4 12.1 ;
      RECT 27.4 11.9 27.6 14.355 ;
      RECT 32.4 11.9 32.6 13.855 ;
      RECT 32.6 11.9 33.1 12.1 ;
      RECT 2.825 13.51 4.675 13.75 ;
      RECT 10.325 13.51 12.175 13.75 ;
      RECT 17.825 13.51 19.675 13.75 ;
      RECT 25.325 13.51 27.175 13.75 ;
      RECT 32.825 13.51 34.675 13.75 ;
      RECT 40.325 13.51 42.175 13.75 ;
      RECT 47.825 13.51 49.675 13.75 ;
      RECT 55.325 13.51 57.175 13.75 ;
      RECT 4.4 13.75 4.6 14.355 ;
      RECT 10.4 13.75 10.6 14.355 ;
      RECT 11.4 13.75 11.6 14.355 ;
      RECT 19.4 13.75 19.6 15.355 ;
      RECT 26.4 13.75 26.6 15.355 ;
      RECT 33.4 13.75 33.6 15.355 ;
      RECT 40.4 13.75 40.6 15.355 ;
      RECT 48.4 13.75 48.6 14.355 ;
      RECT 49.4 13.75 49.6 14.355 ;
      RECT 55.4 13.75 55.6 14.355 ;
      RECT 32.355 13.855 32.645 14.145 ;
      RECT 4.355 14.355 4.645 14.645 ;
      RECT 10.355 14.355 10.645 14.645 ;
      RECT 11.355 14.355 11.645 14.645 ;
      RECT 27.355 14.355 27.645 14.645 ;
      RECT 48.355 14.355 48.645 14.645 ;
      RECT 49.355 14.355 49.645 14.645 ;
      RECT 55.355 14.355 55.645 14.645 ;
      RECT 11.4 14.645 11.6 17.57 ;
      RECT 48.4 14.645 48.6 17.57 ;
      RECT 19.355 15.355 19.645 15.645 ;
      RECT 25.855 15.355 26.145 15.645 ;
      RECT 26.355 15.355 26.645 15.645 ;
      RECT 33.355 15.355 33.645 15.645 ;
      RECT 33.855 15.355 34.145 15.645 ;
      RECT 40.355 15.355 40.645 15.645 ;
      RECT 25.9 15.645 26.1 17.57 ;
      RECT 33.9 15.645 34.1 17.57 ;
      RECT 10.77 17.57 11.73 17.87 ;
      RECT 25.77 17.57 26.73 17.87 ;
      RECT 33.27 17.57 34.23 17.87 ;
      RECT 48.27 17.57 49.23 17.87 ;
      RECT 10.77 19.03 11.73 19.33 ;
      RECT 25.77 19.03 26.73 19.33 ;
      RECT 33.27 19.03 34.23 19.33 ;
      RECT 48.27 19.03 49.23 19.33 ;
      RECT 10.9 19.33 11.1 20.25 ;
      RECT 25.9 19.33 26.1 20.25 ;
      RECT 33.4 19.33 33.6 20.25 ;
      RECT 48.4 19.33 48.6 20.25 ;
    LAYER Metal2 ;
      RECT 4.355 1.855 4.645 1.9 ;
      RECT 13.855 1.855 14.145 2.145 ;
      RECT 20.855 1.855 21.145 1.9 ;
      RECT 21.355 1.855 21.645 2.145 ;
      RECT 36.855 1.855 37.145 1.9 ;
      RECT 37.355 1.855 37.645 2.145 ;
      RECT 45.855 1.855 46.145 1.9 ;
      RECT 55.355 1.855 55.645 2.145 ;
      RECT 4.355 1.9 13.855 2.1 ;
      RECT 20.855 1.9 21.355 2.1 ;
      RECT 36.855 1.9 37.355 2.1 ;
      RECT 45.855 1.9 55.355 2.1 ;
      RECT 4.355 2.1 4.645 2.145 ;
      RECT 20.855 2.1 21.145 2.145 ;
      RECT 36.855 2.1 37.145 2.145 ;
      RECT 45.855 2.1 46.145 2.145 ;
      RECT 11.855 2.355 12.145 2.645 ;
      RECT 13.855 2.355 14.145 2.6 ;
      RECT 47.855 2.355 48.145 2.645 ;
      RECT 14.145 2.4 46.4 2.6 ;
      RECT 46.4 2.4 46.6 2.9 ;
      RECT 13.855 2.6 14.145 2.645 ;
      RECT 11.9 2.645 12.1 3.1 ;
      RECT 47.9 2.645 48.1 3.1 ;
      RECT 45.855 2.855 46.145 3.145 ;
      RECT 12.1 2.9 12.855 3.1 ;
      RECT 13.145 2.9 45.855 3.1 ;
      RECT 46.4 2.9 46.855 3.1 ;
      RECT 47.145 2.9 47.9 3.1 ;
      RECT 2.825 3.715 4.675 5.27 ;
      RECT 10.325 3.715 12.175 5.27 ;
      RECT 20.65 3.715 24.35 5.27 ;
      RECT 35.65 3.715 39.35 3.9 ;
      RECT 47.825 3.715 49.675 5.27 ;
      RECT 55.325 3.715 57.175 5.27 ;
      RECT 16.855 3.855 17.145 3.9 ;
      RECT 42.855 3.855 43.145 4.145 ;
      RECT 16.855 3.9 20.65 4.1 ;
      RECT 35.65 3.9 42.855 4.1 ;
      RECT 16.855 4.1 17.145 4.145 ;
      RECT 35.65 4.1 39.35 5.27 ;
      RECT 4.4 5.27 4.6 5.9 ;
      RECT 55.4 5.27 55.6 6.1 ;
      RECT 20.855 5.855 21.145 6.145 ;
      RECT 23.855 5.855 24.145 5.9 ;
      RECT 4.4 5.9 20.855 6.1 ;
      RECT 23.855 5.9 24.145 6.145 ;
      RECT 24.145 5.9 55.4 6.1 ;
      RECT 4.355 6.355 4.645 6.4 ;
      RECT 10.355 6.355 10.645 6.645 ;
      RECT 11.855 6.355 12.145 6.4 ;
      RECT 35.855 6.355 36.145 6.645 ;
      RECT 41.855 6.355 42.145 6.4 ;
      RECT 47.855 6.355 48.145 6.645 ;
      RECT 55.855 6.355 56.145 6.4 ;
      RECT 56.355 6.355 56.645 6.645 ;
      RECT 4.355 6.4 10.355 6.6 ;
      RECT 11.855 6.4 35.855 6.6 ;
      RECT 41.855 6.4 47.855 6.6 ;
      RECT 55.855 6.4 56.355 6.6 ;
      RECT 4.355 6.6 4.645 6.645 ;
      RECT 11.855 6.6 12.145 6.645 ;
      RECT 41.855 6.6 42.145 6.645 ;
      RECT 55.855 6.6 56.145 6.645 ;
      RECT 38.855 6.855 39.145 6.9 ;
      RECT 47.855 6.855 48.145 7.145 ;
      RECT 38.855 6.9 47.855 7.1 ;
      RECT 38.855 7.1 39.145 7.145 ;
      RECT 11.855 9.355 12.145 9.4 ;
      RECT 26.855 9.355 27.145 9.4 ;
      RECT 32.855 9.355 33.145 9.645 ;
      RECT 11.855 9.4 32.855 9.6 ;
      RECT 11.855 9.6 12.145 9.645 ;
      RECT 26.855 9.6 27.145 9.645 ;
      RECT 11.855 9.855 12.145 10.145 ;
      RECT 19.355 9.855 19.645 9.9 ;
      RECT 32.355 9.855 32.645 10.145 ;
      RECT 40.355 9.855 40.645 10.145 ;
      RECT 47.855 9.855 48.145 10.145 ;
      RECT 12.145 9.9 12.355 10.1 ;
      RECT 19.355 9.9 32.355 10.1 ;
      RECT 32.9 9.9 40.355 10.1 ;
      RECT 47.645 9.9 47.855 10.1 ;
      RECT 19.355 10.1 19.645 10.145 ;
      RECT 32.9 10.1 33.1 10.6 ;
      RECT 4.355 10.355 4.645 10.4 ;
      RECT 25.355 10.355 25.645 10.645 ;
      RECT 27.355 10.355 27.645 10.4 ;
      RECT 34.355 10.355 34.645 10.4 ;
      RECT 55.355 10.355 55.645 10.645 ;
      RECT 4.355 10.4 25.355 10.6 ;
      RECT 27.355 10.4 27.645 10.645 ;
      RECT 27.645 10.4 32.9 10.6 ;
      RECT 34.355 10.4 55.355 10.6 ;
      RECT 4.355 10.6 4.645 10.645 ;
      RECT 34.355 10.6 34.645 10.645 ;
      RECT 11.9 10.9 47.9 11.1 ;
      RECT 47.9 10.9 48.1 11.715 ;
      RECT 11.9 11.1 12.1 11.715 ;
      RECT 2.825 11.715 4.675 13.27 ;
      RECT 10.325 11.715 12.175 13.27 ;
      RECT 17.825 11.715 19.675 13.27 ;
      RECT 25.325 11.715 27.175 13.27 ;
      RECT 32.825 11.715 34.675 13.27 ;
      RECT 40.325 11.715 42.175 13.27 ;
      RECT 47.825 11.715 49.675 13.27 ;
      RECT 55.325 11.715 57.175 13.27 ;
      RECT 32.355 13.855 32.645 14.145 ;
      RECT 11.4 13.9 32.355 14.1 ;
      RECT 11.4 14.1 11.6 14.355 ;
      RECT 4.355 14.355 4.645 14.4 ;
      RECT 10.355 14.355 10.645 14.645 ;
      RECT 11.355 14.355 11.645 14.645 ;
      RECT 27.355 14.355 27.645 14.4 ;
      RECT 48.355 14.355 48.645 14.645 ;
      RECT 49.355 14.355 49.645 14.4 ;
      RECT 55.355 14.355 55.645 14.645 ;
      RECT 4.355 14.4 10.355 14.6 ;
      RECT 27.355 14.4 48.355 14.6 ;
      RECT 49.355 14.4 55.355 14.6 ;
      RECT 4.355 14.6 4.645 14.645 ;
      RECT 27.355 14.6 27.645 14.645 ;
      RECT 49.355 14.6 49.645 14.645 ;
      RECT 4.355 14.855 4.645 14.9 ;
      RECT 55.355 14.855 55.645 15.145 ;
      RECT 4.355 14.9 55.355 15.1 ;
      RECT 4.355 15.1 4.645 15.145 ;
      RECT 19.355 15.355 19.645 15.4 ;
      RECT 25.855 15.355 26.145 15.4 ;
      RECT 26.355 15.355 26.645 15.645 ;
      RECT 33.355 15.355 33.645 15.4 ;
      RECT 33.855 15.355 34.145 15.4 ;
      RECT 40.355 15.355 40.645 15.645 ;
      RECT 19.355 15.4 26.355 15.6 ;
      RECT 26.645 15.4 27.355 15.6 ;
      RECT 32.645 15.4 40.355 15.6 ;
      RECT 19.355 15.6 19.645 15.645 ;
      RECT 25.855 15.6 26.145 15.645 ;
      RECT 33.355 15.6 33.645 15.645 ;
      RECT 33.855 15.6 34.145 15.645 ;
      RECT 19.355 15.855 19.645 15.9 ;
      RECT 40.355 15.855 40.645 16.145 ;
      RECT 19.355 15.9 40.355 16.1 ;
      RECT 19.355 16.1 19.645 16.145 ;
    LAYER Metal3 ;
      RECT 11.855 4.855 12.145 5.145 ;
      RECT 47.855 4.855 48.145 5.145 ;
      RECT 11.9 5.145 12.1 6.355 ;
      RECT 47.9 5.145 48.1 6.855 ;
      RECT 10.355 6.355 10.645 6.645 ;
      RECT 11.855 6.355 12.145 6.645 ;
      RECT 41.855 6.355 42.145 6.645 ;
      RECT 56.355 6.355 56.645 6.645 ;
      RECT 10.4 6.645 10.6 11.855 ;
      RECT 41.9 6.645 42.1 11.855 ;
      RECT 56.4 6.645 56.6 11.855 ;
      RECT 47.855 6.855 48.145 7.145 ;
      RECT 26.855 9.355 27.145 9.645 ;
      RECT 32.855 9.355 33.145 9.645 ;
      RECT 26.9 9.645 27.1 11.855 ;
      RECT 32.9 9.645 33.1 11.855 ;
      RECT 32.355 9.855 32.645 10.145 ;
      RECT 32.4 10.145 32.6 15.355 ;
      RECT 27.355 10.355 27.645 10.645 ;
      RECT 27.4 10.645 27.6 15.355 ;
      RECT 10.355 11.855 10.645 12.145 ;
      RECT 26.855 11.855 27.145 12.145 ;
      RECT 32.855 11.855 33.145 12.145 ;
      RECT 41.855 11.855 42.145 12.145 ;
      RECT 56.355 11.855 56.645 12.145 ;
      RECT 4.355 12.855 4.645 13.145 ;
      RECT 19.355 12.855 19.645 13.145 ;
      RECT 40.355 12.855 40.645 13.145 ;
      RECT 55.355 12.855 55.645 13.145 ;
      RECT 4.4 13.145 4.6 14.855 ;
      RECT 19.4 13.145 19.6 15.855 ;
      RECT 40.4 13.145 40.6 15.855 ;
      RECT 55.4 13.145 55.6 14.855 ;
      RECT 4.355 14.855 4.645 15.145 ;
      RECT 55.355 14.855 55.645 15.145 ;
      RECT 27.355 15.355 27.645 15.645 ;
      RECT 32.355 15.355 32.645 15.645 ;
      RECT 19.355 15.855 19.645 16.145 ;
      RECT 40.355 15.855 40.645 16.145 ;
  END
END cml_dff

END LIBRARY
