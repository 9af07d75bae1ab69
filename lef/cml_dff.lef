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
        RECT 0 19.75 60 22.25 ;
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
        RECT 0 -1.25 60 1.25 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 16.27 1.25 17.23 1.37 ;
      RECT 29.75 1.25 30.25 1.69 ;
      RECT 42.77 1.25 43.73 1.37 ;
      RECT 22.355 1.855 22.645 2.145 ;
      RECT 36.355 1.855 36.645 2.145 ;
      RECT 16.27 2.13 17.6 3.33 ;
      RECT 42.4 2.13 43.73 3.33 ;
      RECT 22.4 2.145 22.6 3.24 ;
      RECT 36.4 2.145 36.6 3.24 ;
      RECT 4.355 2.355 4.645 2.645 ;
      RECT 5.355 2.355 5.645 2.645 ;
      RECT 11.855 2.355 12.145 2.645 ;
      RECT 47.855 2.355 48.145 2.645 ;
      RECT 54.355 2.355 54.645 2.645 ;
      RECT 55.355 2.355 55.645 2.645 ;
      RECT 4.4 2.645 4.6 3.24 ;
      RECT 5.4 2.645 5.6 7.355 ;
      RECT 11.9 2.645 12.1 3.24 ;
      RECT 47.9 2.645 48.1 3.24 ;
      RECT 54.4 2.645 54.6 7.355 ;
      RECT 55.4 2.645 55.6 3.24 ;
      RECT 2.775 3.24 4.725 3.48 ;
      RECT 10.275 3.24 12.225 3.48 ;
      RECT 20.6 3.24 24.4 3.48 ;
      RECT 35.6 3.24 39.4 3.48 ;
      RECT 47.775 3.24 49.725 3.48 ;
      RECT 55.275 3.24 57.225 3.48 ;
      RECT 3.4 3.715 4.1 5.27 ;
      RECT 10.9 3.715 11.6 5.27 ;
      RECT 21.225 3.715 21.925 5.27 ;
      RECT 23.075 3.715 23.775 5.27 ;
      RECT 36.225 3.715 36.925 5.27 ;
      RECT 38.075 3.715 38.775 5.27 ;
      RECT 48.4 3.715 49.1 5.27 ;
      RECT 55.9 3.715 56.6 5.27 ;
      RECT 2.825 5.51 5.1 6.71 ;
      RECT 10.325 5.51 12.6 6.71 ;
      RECT 47.4 5.51 49.675 6.71 ;
      RECT 54.9 5.51 57.175 6.71 ;
      RECT 20.4 5.52 24.35 6.72 ;
      RECT 35.65 5.52 39.6 6.72 ;
      RECT 5.355 7.355 5.645 7.645 ;
      RECT 54.355 7.355 54.645 7.645 ;
      RECT 4.355 7.855 4.645 8.145 ;
      RECT 25.355 7.855 25.645 8.145 ;
      RECT 34.355 7.855 34.645 8.145 ;
      RECT 55.355 7.855 55.645 8.145 ;
      RECT 4.4 8.145 4.6 11.24 ;
      RECT 25.4 8.145 25.6 11.24 ;
      RECT 34.4 8.145 34.6 11.24 ;
      RECT 55.4 8.145 55.6 11.24 ;
      RECT 11.855 9.855 12.145 10.145 ;
      RECT 47.855 9.855 48.145 10.145 ;
      RECT 11.9 10.145 12.1 11.24 ;
      RECT 47.9 10.145 48.1 11.24 ;
      RECT 19.355 10.355 19.645 10.645 ;
      RECT 40.355 10.355 40.645 10.645 ;
      RECT 26.9 10.4 28.1 10.6 ;
      RECT 31.9 10.4 32.9 10.6 ;
      RECT 32.9 10.4 33.1 11.24 ;
      RECT 26.9 10.6 27.1 11.24 ;
      RECT 27.9 10.6 28.1 14.355 ;
      RECT 31.9 10.6 32.1 14.855 ;
      RECT 19.4 10.645 19.6 11.24 ;
      RECT 40.4 10.645 40.6 11.24 ;
      RECT 2.775 11.24 4.725 11.48 ;
      RECT 10.275 11.24 12.225 11.48 ;
      RECT 17.775 11.24 19.725 11.48 ;
      RECT 25.275 11.24 27.225 11.48 ;
      RECT 32.775 11.24 34.725 11.48 ;
      RECT 40.275 11.24 42.225 11.48 ;
      RECT 47.775 11.24 49.725 11.48 ;
      RECT 55.275 11.24 57.225 11.48 ;
      RECT 3.4 11.715 4.1 13.27 ;
      RECT 10.9 11.715 11.6 13.27 ;
      RECT 18.4 11.715 19.1 13.27 ;
      RECT 25.9 11.715 26.6 13.27 ;
      RECT 33.4 11.715 34.1 13.27 ;
      RECT 40.9 11.715 41.6 13.27 ;
      RECT 48.4 11.715 49.1 13.27 ;
      RECT 55.9 11.715 56.6 13.27 ;
      RECT 2.825 13.51 5.1 14.71 ;
      RECT 10.325 13.51 12.175 14.71 ;
      RECT 17.825 13.51 20.1 14.71 ;
      RECT 25.325 13.51 27.6 14.71 ;
      RECT 32.4 13.51 34.675 14.71 ;
      RECT 39.9 13.51 42.175 14.71 ;
      RECT 47.825 13.51 49.675 14.71 ;
      RECT 54.9 13.51 57.175 14.71 ;
      RECT 27.855 14.355 28.145 14.645 ;
      RECT 31.855 14.855 32.145 15.145 ;
      RECT 10.77 17.17 12.1 18.37 ;
      RECT 25.4 17.17 26.145 18.6 ;
      RECT 26.145 17.17 26.73 18.37 ;
      RECT 33.27 17.17 33.855 18.37 ;
      RECT 33.855 17.17 34.6 18.6 ;
      RECT 47.9 17.17 49.23 18.37 ;
      RECT 10.9 18.37 11.645 18.6 ;
      RECT 48.355 18.37 49.1 18.6 ;
      RECT 10.77 19.53 11.73 19.75 ;
      RECT 25.77 19.53 26.73 19.75 ;
      RECT 33.27 19.53 34.23 19.75 ;
      RECT 48.27 19.53 49.23 19.75 ;
    LAYER Metal2 ;
      RECT 15.9 1.4 17.9 2.1 ;
      RECT 17.9 1.4 18.6 2.6 ;
      RECT 21.855 1.855 22.145 1.9 ;
      RECT 22.355 1.855 22.645 2.145 ;
      RECT 36.355 1.855 36.645 1.9 ;
      RECT 36.855 1.855 37.145 2.145 ;
      RECT 18.6 1.9 19.9 2.6 ;
      RECT 19.9 1.9 20.6 3.1 ;
      RECT 21.855 1.9 22.355 2.1 ;
      RECT 36.355 1.9 36.855 2.1 ;
      RECT 15.9 2.1 16.6 4.1 ;
      RECT 21.855 2.1 22.145 2.145 ;
      RECT 36.355 2.1 36.645 2.145 ;
      RECT 4.355 2.355 4.645 2.4 ;
      RECT 5.355 2.355 5.645 2.645 ;
      RECT 11.855 2.355 12.145 2.645 ;
      RECT 16.855 2.355 17.6 2.9 ;
      RECT 42.855 2.355 43.6 3.6 ;
      RECT 47.855 2.355 48.145 2.645 ;
      RECT 54.355 2.355 54.645 2.4 ;
      RECT 55.355 2.355 55.645 2.645 ;
      RECT 4.355 2.4 5.355 2.6 ;
      RECT 20.6 2.4 40.355 3.1 ;
      RECT 40.355 2.4 41.1 3.6 ;
      RECT 54.355 2.4 55.355 2.6 ;
      RECT 4.355 2.6 4.645 2.645 ;
      RECT 54.355 2.6 54.645 2.645 ;
      RECT 11.9 2.645 12.1 3.1 ;
      RECT 47.9 2.645 48.1 3.1 ;
      RECT 15.355 2.855 15.645 3.145 ;
      RECT 18.855 2.855 19.6 3.1 ;
      RECT 41.855 2.855 42.6 2.9 ;
      RECT 44.355 2.855 44.645 3.145 ;
      RECT 12.1 2.9 12.855 3.1 ;
      RECT 13.145 2.9 15.355 3.1 ;
      RECT 16.855 2.9 18.855 3.1 ;
      RECT 41.855 2.9 42.855 3.6 ;
      RECT 44.645 2.9 46.855 3.1 ;
      RECT 47.145 2.9 47.9 3.1 ;
      RECT 16.9 3.1 19.6 3.6 ;
      RECT 12.9 3.4 13.6 3.855 ;
      RECT 13.6 3.4 15.9 4.1 ;
      RECT 2.825 3.715 4.675 4.855 ;
      RECT 10.325 3.715 12.175 5.27 ;
      RECT 19.9 3.715 24.35 5.27 ;
      RECT 35.65 3.715 40.1 3.9 ;
      RECT 47.825 3.715 48.6 4.855 ;
      RECT 48.6 3.715 49.675 5.27 ;
      RECT 55.325 3.715 56.1 4.855 ;
      RECT 56.1 3.715 57.175 5.27 ;
      RECT 12.175 3.855 12.6 4.6 ;
      RECT 12.855 3.855 13.6 4.6 ;
      RECT 41.855 3.855 42.6 4.6 ;
      RECT 35.65 3.9 41.855 4.6 ;
      RECT 35.65 4.6 40.1 5.27 ;
      RECT 2.825 4.855 4.355 5.27 ;
      RECT 4.355 4.855 5.1 5.6 ;
      RECT 40.355 4.855 41.1 4.9 ;
      RECT 41.355 4.855 42.1 4.9 ;
      RECT 46.355 4.855 47.1 5.6 ;
      RECT 47.355 4.855 48.6 5.6 ;
      RECT 54.855 4.855 56.1 5.6 ;
      RECT 40.355 4.9 46.355 5.6 ;
      RECT 4.355 5.855 5.1 5.9 ;
      RECT 9.855 5.855 10.6 6.6 ;
      RECT 11.855 5.855 12.6 5.9 ;
      RECT 17.855 5.855 18.6 6.6 ;
      RECT 18.855 5.855 19.6 5.9 ;
      RECT 20.855 5.855 21.6 5.9 ;
      RECT 35.355 5.855 36.1 6.6 ;
      RECT 38.855 5.855 39.6 5.9 ;
      RECT 41.355 5.855 42.1 6.6 ;
      RECT 42.355 5.855 43.1 5.9 ;
      RECT 47.855 5.855 48.6 6.6 ;
      RECT 54.855 5.855 56.1 6.6 ;
      RECT 4.355 5.9 9.855 6.6 ;
      RECT 11.855 5.9 17.855 6.6 ;
      RECT 18.855 5.9 35.355 6.6 ;
      RECT 38.855 5.9 41.355 6.6 ;
      RECT 42.355 5.9 47.855 6.6 ;
      RECT 44.355 6.855 44.645 7.145 ;
      RECT 5.4 6.9 44.355 7.1 ;
      RECT 5.4 7.1 5.6 7.355 ;
      RECT 5.355 7.355 5.645 7.645 ;
      RECT 15.355 7.355 15.645 7.4 ;
      RECT 54.355 7.355 54.645 7.645 ;
      RECT 15.355 7.4 54.355 7.6 ;
      RECT 15.355 7.6 15.645 7.645 ;
      RECT 4.355 7.855 4.645 7.9 ;
      RECT 25.355 7.855 25.645 8.145 ;
      RECT 34.355 7.855 34.645 7.9 ;
      RECT 55.355 7.855 55.645 8.145 ;
      RECT 4.355 7.9 25.355 8.1 ;
      RECT 34.355 7.9 55.355 8.1 ;
      RECT 4.355 8.1 4.645 8.145 ;
      RECT 34.355 8.1 34.645 8.145 ;
      RECT 17.855 8.355 18.6 8.4 ;
      RECT 24.855 8.355 25.6 8.4 ;
      RECT 32.855 8.355 33.6 9.1 ;
      RECT 35.355 8.355 36.1 8.4 ;
      RECT 53.855 8.355 54.6 9.1 ;
      RECT 17.855 8.4 32.855 9.1 ;
      RECT 35.355 8.4 53.855 9.1 ;
      RECT 4.855 8.855 5.6 9.4 ;
      RECT 5.6 8.9 13.6 9.4 ;
      RECT 18.855 9.355 19.6 9.6 ;
      RECT 19.855 9.355 20.6 9.4 ;
      RECT 42.355 9.355 43.1 10.1 ;
      RECT 4.855 9.4 18.855 9.6 ;
      RECT 19.855 9.4 42.355 10.1 ;
      RECT 12.9 9.6 19.6 10.1 ;
      RECT 11.855 9.855 12.145 10.145 ;
      RECT 47.855 9.855 48.145 10.145 ;
      RECT 12.145 9.9 12.355 10.1 ;
      RECT 47.645 9.9 47.855 10.1 ;
      RECT 19.355 10.355 19.645 10.4 ;
      RECT 32.355 10.355 32.645 10.645 ;
      RECT 40.355 10.355 40.645 10.645 ;
      RECT 19.355 10.4 32.355 10.6 ;
      RECT 32.9 10.4 40.355 10.6 ;
      RECT 19.355 10.6 19.645 10.645 ;
      RECT 32.9 10.6 33.1 11.1 ;
      RECT 27.355 10.855 27.645 10.9 ;
      RECT 27.355 10.9 27.645 11.145 ;
      RECT 27.645 10.9 32.9 11.1 ;
      RECT 2.825 11.715 4.675 12.855 ;
      RECT 10.325 11.715 12.175 11.855 ;
      RECT 17.825 11.715 19.675 13.27 ;
      RECT 25.325 11.715 27.175 13.27 ;
      RECT 32.825 11.715 34.675 13.27 ;
      RECT 40.325 11.715 42.175 13.27 ;
      RECT 47.825 11.715 48.6 12.855 ;
      RECT 48.6 11.715 49.675 13.27 ;
      RECT 55.325 11.715 57.175 13.27 ;
      RECT 9.855 11.855 12.6 12.6 ;
      RECT 19.675 11.855 20.1 12.6 ;
      RECT 24.855 11.855 25.325 12.6 ;
      RECT 42.175 11.855 42.6 12.6 ;
      RECT 54.855 11.855 55.325 12.6 ;
      RECT 10.325 12.6 12.175 13.27 ;
      RECT 2.825 12.855 4.355 13.27 ;
      RECT 4.355 12.855 5.1 13.6 ;
      RECT 47.355 12.855 48.6 13.6 ;
      RECT 3.9 13.855 4.645 13.9 ;
      RECT 10.4 13.855 11.645 14.6 ;
      RECT 18.9 13.855 19.645 13.9 ;
      RECT 25.9 13.855 27.145 13.9 ;
      RECT 27.355 13.855 27.645 14.145 ;
      RECT 32.355 13.855 32.645 13.9 ;
      RECT 32.855 13.855 34.1 13.9 ;
      RECT 40.355 13.855 41.1 14.1 ;
      RECT 48.355 13.855 49.6 13.9 ;
      RECT 55.355 13.855 56.1 14.6 ;
      RECT 3.9 13.9 10.4 14.6 ;
      RECT 18.9 13.9 27.355 14.1 ;
      RECT 32.355 13.9 40.355 14.1 ;
      RECT 48.355 13.9 55.355 14.6 ;
      RECT 18.9 14.1 27.145 14.6 ;
      RECT 32.355 14.1 32.645 14.145 ;
      RECT 32.855 14.1 41.1 14.6 ;
      RECT 27.855 14.355 28.145 14.6 ;
      RECT 28.145 14.4 32.4 14.6 ;
      RECT 32.4 14.4 32.6 14.9 ;
      RECT 27.855 14.6 28.145 14.645 ;
      RECT 10.855 14.855 11.145 14.9 ;
      RECT 31.855 14.855 32.145 15.145 ;
      RECT 48.855 14.855 49.145 15.145 ;
      RECT 10.855 14.9 31.855 15.1 ;
      RECT 32.4 14.9 48.855 15.1 ;
      RECT 10.855 15.1 11.145 15.145 ;
      RECT 26.355 15.355 26.645 15.645 ;
      RECT 33.355 15.355 33.645 15.645 ;
      RECT 26.645 15.4 27.355 15.6 ;
      RECT 32.645 15.4 33.355 15.6 ;
      RECT 12.355 15.855 13.1 15.9 ;
      RECT 47.355 15.855 48.1 16.6 ;
      RECT 12.355 15.9 47.355 16.6 ;
      RECT 4.855 16.855 5.6 16.9 ;
      RECT 54.855 16.855 55.6 17.6 ;
      RECT 4.855 16.9 54.855 17.6 ;
      RECT 10.4 17.855 11.645 18.6 ;
      RECT 25.4 17.855 26.645 18.6 ;
      RECT 33.355 17.855 34.6 18.6 ;
      RECT 48.355 17.855 49.6 18.6 ;
    LAYER Metal3 ;
      RECT 15.355 2.855 15.645 3.145 ;
      RECT 18.855 2.855 19.6 3.6 ;
      RECT 40.355 2.855 41.1 3.6 ;
      RECT 41.855 2.855 42.6 3.6 ;
      RECT 44.355 2.855 44.645 3.145 ;
      RECT 15.4 3.145 15.6 7.355 ;
      RECT 44.4 3.145 44.6 6.855 ;
      RECT 18.9 3.6 19.6 4.4 ;
      RECT 40.4 3.6 41.1 4.855 ;
      RECT 41.9 3.6 42.6 3.855 ;
      RECT 11.855 3.855 12.6 3.9 ;
      RECT 12.855 3.855 13.6 4.6 ;
      RECT 41.855 3.855 42.6 4.6 ;
      RECT 11.855 3.9 12.855 4.6 ;
      RECT 20.355 4.355 21.1 5.1 ;
      RECT 18.9 4.4 20.355 5.1 ;
      RECT 4.355 4.855 5.1 5.6 ;
      RECT 40.355 4.855 41.1 5.6 ;
      RECT 41.355 4.855 42.1 5.6 ;
      RECT 46.355 4.855 47.1 4.9 ;
      RECT 47.355 4.855 48.1 5.6 ;
      RECT 54.855 4.855 55.6 5.6 ;
      RECT 5.1 4.9 5.6 5.6 ;
      RECT 46.355 4.9 47.355 5.6 ;
      RECT 53.9 4.9 54.855 5.6 ;
      RECT 4.9 5.6 5.6 8.855 ;
      RECT 41.4 5.6 42.1 5.855 ;
      RECT 53.9 5.6 54.6 8.355 ;
      RECT 9.855 5.855 10.6 6.6 ;
      RECT 17.855 5.855 18.6 6.6 ;
      RECT 18.855 5.855 19.6 6.6 ;
      RECT 35.355 5.855 36.1 6.6 ;
      RECT 41.355 5.855 42.1 6.6 ;
      RECT 42.355 5.855 43.1 6.6 ;
      RECT 54.855 5.855 55.6 6.6 ;
      RECT 9.9 6.6 10.6 11.855 ;
      RECT 17.9 6.6 18.6 8.355 ;
      RECT 18.9 6.6 19.6 9.355 ;
      RECT 35.4 6.6 36.1 8.355 ;
      RECT 42.4 6.6 43.1 11.855 ;
      RECT 54.9 6.6 55.6 16.855 ;
      RECT 44.355 6.855 44.645 7.145 ;
      RECT 15.355 7.355 15.645 7.645 ;
      RECT 17.855 8.355 18.6 9.1 ;
      RECT 24.855 8.355 25.6 9.1 ;
      RECT 32.855 8.355 33.6 9.1 ;
      RECT 35.355 8.355 36.1 9.1 ;
      RECT 53.855 8.355 54.6 9.1 ;
      RECT 4.855 8.855 5.6 9.6 ;
      RECT 24.9 9.1 25.6 11.855 ;
      RECT 32.9 9.1 33.6 11.855 ;
      RECT 18.855 9.355 19.6 10.1 ;
      RECT 19.855 9.355 20.6 10.1 ;
      RECT 42.355 9.355 42.4 10.1 ;
      RECT 19.9 10.1 20.6 11.855 ;
      RECT 32.355 10.355 32.645 10.645 ;
      RECT 32.4 10.645 32.6 13.855 ;
      RECT 27.355 10.855 27.645 11.145 ;
      RECT 27.4 11.145 27.6 13.855 ;
      RECT 9.855 11.855 10.6 12.6 ;
      RECT 11.855 11.855 12.6 12.6 ;
      RECT 19.355 11.855 20.6 12.6 ;
      RECT 24.855 11.855 25.6 12.6 ;
      RECT 32.855 11.855 33.6 12.6 ;
      RECT 41.855 11.855 43.1 12.6 ;
      RECT 54.855 11.855 54.9 12.6 ;
      RECT 11.9 12.6 12.6 12.9 ;
      RECT 4.355 12.855 5.1 13.6 ;
      RECT 47.355 12.855 48.1 13.6 ;
      RECT 5.1 12.9 5.6 13.6 ;
      RECT 11.9 12.9 13.1 13.6 ;
      RECT 4.9 13.6 5.6 16.855 ;
      RECT 12.4 13.6 13.1 15.855 ;
      RECT 47.4 13.6 48.1 15.855 ;
      RECT 10.4 13.855 11.145 14.6 ;
      RECT 25.9 13.855 26.645 14.6 ;
      RECT 27.355 13.855 27.645 14.145 ;
      RECT 32.355 13.855 32.645 14.145 ;
      RECT 33.355 13.855 34.1 14.6 ;
      RECT 48.855 13.855 49.6 14.6 ;
      RECT 10.4 14.6 11.1 17.855 ;
      RECT 25.9 14.6 26.6 17.855 ;
      RECT 33.4 14.6 34.1 17.855 ;
      RECT 48.9 14.6 49.6 17.855 ;
      RECT 11.1 14.855 11.145 15.145 ;
      RECT 48.855 14.855 48.9 15.145 ;
      RECT 26.6 15.355 26.645 15.645 ;
      RECT 33.355 15.355 33.4 15.645 ;
      RECT 12.355 15.855 13.1 16.6 ;
      RECT 47.355 15.855 48.1 16.6 ;
      RECT 4.855 16.855 5.6 17.6 ;
      RECT 54.855 16.855 55.6 17.6 ;
      RECT 10.4 17.855 11.145 18.6 ;
      RECT 25.9 17.855 26.645 18.6 ;
      RECT 33.355 17.855 34.1 18.6 ;
      RECT 48.855 17.855 49.6 18.6 ;
  END
END cml_dff

END LIBRARY
