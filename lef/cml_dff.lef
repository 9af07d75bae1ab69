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
        RECT 47.355 2.855 47.645 3.145 ;
    END
  END CLK_N
  PIN CLK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.355 2.855 12.645 3.145 ;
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
        RECT 0 18.75 60 23.25 ;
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
        RECT 0 -2.25 60 2.25 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 16.27 2.25 17.23 2.37 ;
      RECT 42.77 2.25 43.73 2.37 ;
      RECT 4.355 2.855 4.645 3.145 ;
      RECT 11.855 2.855 12.145 3.145 ;
      RECT 47.855 2.855 48.145 3.145 ;
      RECT 55.355 2.855 55.645 3.145 ;
      RECT 23.9 2.9 24.9 3.1 ;
      RECT 24.9 2.9 25.1 3.355 ;
      RECT 34.9 2.9 35.9 3.1 ;
      RECT 35.9 2.9 36.1 3.74 ;
      RECT 23.9 3.1 24.1 3.74 ;
      RECT 34.9 3.1 35.1 3.355 ;
      RECT 16.27 3.13 17.6 4.33 ;
      RECT 42.4 3.13 43.73 4.33 ;
      RECT 4.4 3.145 4.6 3.74 ;
      RECT 11.9 3.145 12.1 3.74 ;
      RECT 47.9 3.145 48.1 3.74 ;
      RECT 55.4 3.145 55.6 3.74 ;
      RECT 24.855 3.355 25.145 3.645 ;
      RECT 34.855 3.355 35.145 3.645 ;
      RECT 2.775 3.74 4.725 3.98 ;
      RECT 10.275 3.74 12.225 3.98 ;
      RECT 20.6 3.74 24.4 3.98 ;
      RECT 35.6 3.74 39.4 3.98 ;
      RECT 47.775 3.74 49.725 3.98 ;
      RECT 55.275 3.74 57.225 3.98 ;
      RECT 3.4 4.215 4.1 5.77 ;
      RECT 10.9 4.215 11.6 5.77 ;
      RECT 21.225 4.215 21.925 5.77 ;
      RECT 23.075 4.215 23.775 5.77 ;
      RECT 36.225 4.215 36.925 5.77 ;
      RECT 38.075 4.215 38.775 5.77 ;
      RECT 48.4 4.215 49.1 5.77 ;
      RECT 55.9 4.215 56.6 5.77 ;
      RECT 2.825 6.01 5.1 7.21 ;
      RECT 10.325 6.01 12.6 7.21 ;
      RECT 47.4 6.01 49.675 7.21 ;
      RECT 55.325 6.01 57.6 7.21 ;
      RECT 20.4 6.02 24.35 7.22 ;
      RECT 35.65 6.02 39.6 7.22 ;
      RECT 4.355 8.355 4.645 8.645 ;
      RECT 25.355 8.355 25.645 8.645 ;
      RECT 34.355 8.355 34.645 8.645 ;
      RECT 55.355 8.355 55.645 8.645 ;
      RECT 4.4 8.645 4.6 11.74 ;
      RECT 25.4 8.645 25.6 11.74 ;
      RECT 34.4 8.645 34.6 11.74 ;
      RECT 55.4 8.645 55.6 11.74 ;
      RECT 11.855 9.855 12.145 10.145 ;
      RECT 47.855 9.855 48.145 10.145 ;
      RECT 11.9 10.145 12.1 11.74 ;
      RECT 47.9 10.145 48.1 11.74 ;
      RECT 19.355 10.855 19.645 11.145 ;
      RECT 28.355 10.855 28.645 11.145 ;
      RECT 31.355 10.855 31.645 11.145 ;
      RECT 40.355 10.855 40.645 11.145 ;
      RECT 19.4 11.145 19.6 11.74 ;
      RECT 28.4 11.145 28.6 15.355 ;
      RECT 31.4 11.145 31.6 14.855 ;
      RECT 40.4 11.145 40.6 11.74 ;
      RECT 2.775 11.74 4.725 11.98 ;
      RECT 10.275 11.74 12.225 11.98 ;
      RECT 17.775 11.74 19.725 11.98 ;
      RECT 25.275 11.74 27.225 11.98 ;
      RECT 32.775 11.74 34.725 11.98 ;
      RECT 40.275 11.74 42.225 11.98 ;
      RECT 47.775 11.74 49.725 11.98 ;
      RECT 55.275 11.74 57.225 11.98 ;
      RECT 26.9 11.98 27.1 12.4 ;
      RECT 32.9 11.98 33.1 12.4 ;
      RECT 3.4 12.215 4.1 13.77 ;
      RECT 10.9 12.215 11.6 13.77 ;
      RECT 18.4 12.215 19.1 13.77 ;
      RECT 25.9 12.215 26.6 13.77 ;
      RECT 33.4 12.215 34.1 13.77 ;
      RECT 40.9 12.215 41.6 13.77 ;
      RECT 48.4 12.215 49.1 13.77 ;
      RECT 55.9 12.215 56.6 13.77 ;
      RECT 26.9 12.4 27.4 12.6 ;
      RECT 27.4 12.4 27.6 16.355 ;
      RECT 32.4 12.4 33.1 12.6 ;
      RECT 32.4 12.6 32.6 15.855 ;
      RECT 2.825 14.01 5.1 15.21 ;
      RECT 10.325 14.01 12.175 15.21 ;
      RECT 17.825 14.01 20.1 15.21 ;
      RECT 25.325 14.01 27.175 15.21 ;
      RECT 32.825 14.01 34.675 15.21 ;
      RECT 39.9 14.01 42.175 15.21 ;
      RECT 47.825 14.01 49.675 15.21 ;
      RECT 54.9 14.01 57.175 15.21 ;
      RECT 31.355 14.855 31.645 15.145 ;
      RECT 28.355 15.355 28.645 15.645 ;
      RECT 32.355 15.855 32.645 16.145 ;
      RECT 27.355 16.355 27.645 16.645 ;
      RECT 10.77 16.67 12.1 17.87 ;
      RECT 25.77 16.67 27.1 17.87 ;
      RECT 32.9 16.67 34.23 17.87 ;
      RECT 47.9 16.67 49.23 17.87 ;
      RECT 10.9 17.87 11.645 18.1 ;
      RECT 25.9 17.87 26.645 18.1 ;
      RECT 33.355 17.87 34.1 18.1 ;
      RECT 48.355 17.87 49.1 18.1 ;
    LAYER Metal2 ;
      RECT 15.4 1.9 55.4 2.1 ;
      RECT 55.4 1.9 55.6 2.855 ;
      RECT 15.4 2.1 15.6 3.1 ;
      RECT 15.9 2.4 21.6 2.6 ;
      RECT 15.9 2.6 16.1 2.855 ;
      RECT 21.4 2.6 21.6 3.1 ;
      RECT 4.355 2.855 4.645 3.1 ;
      RECT 11.855 2.855 12.145 3.145 ;
      RECT 15.855 2.855 16.145 3.145 ;
      RECT 20.355 2.855 21.1 3.355 ;
      RECT 47.855 2.855 48.145 3.145 ;
      RECT 55.355 2.855 55.645 3.145 ;
      RECT 4.645 2.9 11.4 3.1 ;
      RECT 11.4 2.9 11.6 3.4 ;
      RECT 12.145 2.9 12.355 3.1 ;
      RECT 12.645 2.9 15.4 3.1 ;
      RECT 16.9 2.9 20.355 3.355 ;
      RECT 21.6 2.9 47.355 3.1 ;
      RECT 47.645 2.9 47.855 3.1 ;
      RECT 4.355 3.1 4.645 3.145 ;
      RECT 15.855 3.355 16.145 3.645 ;
      RECT 16.855 3.355 17.6 4.1 ;
      RECT 17.6 3.355 21.1 3.6 ;
      RECT 24.355 3.355 24.645 3.4 ;
      RECT 24.855 3.355 25.145 3.645 ;
      RECT 34.855 3.355 35.145 3.4 ;
      RECT 35.355 3.355 35.645 3.645 ;
      RECT 41.355 3.355 42.1 3.4 ;
      RECT 42.855 3.355 43.6 4.1 ;
      RECT 11.4 3.4 15.855 3.6 ;
      RECT 24.355 3.4 24.855 3.6 ;
      RECT 34.855 3.4 35.355 3.6 ;
      RECT 41.355 3.4 42.855 4.1 ;
      RECT 24.355 3.6 24.645 3.645 ;
      RECT 34.855 3.6 35.145 3.645 ;
      RECT 2.825 4.215 4.675 5.355 ;
      RECT 10.325 4.215 12.175 5.355 ;
      RECT 19.9 4.215 24.35 5.77 ;
      RECT 35.65 4.215 40.1 4.4 ;
      RECT 47.825 4.215 48.6 5.355 ;
      RECT 48.6 4.215 49.675 5.77 ;
      RECT 55.325 4.215 56.1 5.355 ;
      RECT 56.1 4.215 57.175 5.77 ;
      RECT 41.355 4.355 42.1 5.1 ;
      RECT 35.65 4.4 41.355 5.1 ;
      RECT 35.65 5.1 40.1 5.77 ;
      RECT 2.825 5.355 4.355 5.77 ;
      RECT 4.355 5.355 5.1 6.1 ;
      RECT 10.325 5.355 11.855 5.77 ;
      RECT 11.855 5.355 12.6 6.1 ;
      RECT 12.855 5.355 13.6 5.4 ;
      RECT 18.855 5.355 19.6 6.1 ;
      RECT 24.855 5.355 25.6 5.4 ;
      RECT 34.355 5.355 35.1 6.1 ;
      RECT 40.855 5.355 41.6 5.4 ;
      RECT 46.355 5.355 47.1 6.1 ;
      RECT 47.355 5.355 48.6 6.1 ;
      RECT 54.855 5.355 56.1 6.1 ;
      RECT 12.855 5.4 18.855 6.1 ;
      RECT 24.855 5.4 34.355 6.1 ;
      RECT 40.855 5.4 46.355 6.1 ;
      RECT 4.355 6.355 5.1 6.4 ;
      RECT 9.855 6.355 10.6 7.1 ;
      RECT 11.855 6.355 12.6 6.4 ;
      RECT 18.355 6.355 19.1 7.1 ;
      RECT 19.855 6.355 20.6 6.4 ;
      RECT 20.855 6.355 21.6 7.1 ;
      RECT 24.355 6.355 25.1 6.4 ;
      RECT 33.355 6.355 34.1 7.1 ;
      RECT 34.355 6.355 35.1 6.4 ;
      RECT 38.855 6.355 39.6 6.4 ;
      RECT 40.855 6.355 41.6 7.1 ;
      RECT 42.355 6.355 43.1 6.4 ;
      RECT 47.855 6.355 48.6 7.1 ;
      RECT 56.855 6.355 58.1 7.1 ;
      RECT 4.355 6.4 9.855 7.1 ;
      RECT 11.855 6.4 18.355 7.1 ;
      RECT 19.855 6.4 20.855 7.1 ;
      RECT 24.355 6.4 33.355 7.1 ;
      RECT 34.355 6.4 40.855 7.1 ;
      RECT 42.355 6.4 47.855 7.1 ;
      RECT 4.855 7.355 5.6 7.4 ;
      RECT 19.855 7.355 20.6 7.4 ;
      RECT 54.855 7.355 55.6 8.1 ;
      RECT 4.855 7.4 54.855 8.1 ;
      RECT 4.355 8.355 4.645 8.4 ;
      RECT 25.355 8.355 25.645 8.645 ;
      RECT 34.355 8.355 34.645 8.4 ;
      RECT 55.355 8.355 55.645 8.645 ;
      RECT 4.355 8.4 25.355 8.6 ;
      RECT 34.355 8.4 55.355 8.6 ;
      RECT 4.355 8.6 4.645 8.645 ;
      RECT 34.355 8.6 34.645 8.645 ;
      RECT 18.355 8.855 19.1 8.9 ;
      RECT 24.855 8.855 25.6 8.9 ;
      RECT 32.355 8.855 33.1 9.6 ;
      RECT 33.355 8.855 34.1 8.9 ;
      RECT 57.355 8.855 58.1 9.6 ;
      RECT 18.355 8.9 32.355 9.6 ;
      RECT 33.355 8.9 57.355 9.6 ;
      RECT 11.855 9.855 12.145 10.145 ;
      RECT 19.855 9.855 20.6 9.9 ;
      RECT 42.355 9.855 43.1 10.6 ;
      RECT 47.855 9.855 48.145 10.145 ;
      RECT 12.145 9.9 12.355 10.1 ;
      RECT 19.855 9.9 42.355 10.6 ;
      RECT 47.645 9.9 47.855 10.1 ;
      RECT 4.855 10.855 5.6 10.9 ;
      RECT 13.355 10.855 14.1 11.6 ;
      RECT 19.355 10.855 19.645 10.9 ;
      RECT 28.355 10.855 28.645 11.145 ;
      RECT 31.355 10.855 31.645 10.9 ;
      RECT 40.355 10.855 40.645 11.145 ;
      RECT 4.855 10.9 13.355 11.6 ;
      RECT 19.355 10.9 28.355 11.1 ;
      RECT 31.355 10.9 40.355 11.1 ;
      RECT 19.355 11.1 19.645 11.145 ;
      RECT 31.355 11.1 31.645 11.145 ;
      RECT 2.825 12.215 4.675 13.77 ;
      RECT 10.325 12.215 12.175 12.355 ;
      RECT 17.825 12.215 19.675 13.77 ;
      RECT 25.325 12.215 27.175 13.77 ;
      RECT 32.825 12.215 34.675 13.77 ;
      RECT 40.325 12.215 42.175 13.77 ;
      RECT 47.825 12.215 48.6 13.355 ;
      RECT 48.6 12.215 49.675 13.77 ;
      RECT 55.325 12.215 57.175 13.77 ;
      RECT 4.675 12.355 5.1 13.1 ;
      RECT 9.855 12.355 12.6 13.1 ;
      RECT 19.675 12.355 20.1 13.1 ;
      RECT 24.855 12.355 25.325 13.1 ;
      RECT 32.355 12.355 32.825 13.1 ;
      RECT 42.175 12.355 42.6 13.1 ;
      RECT 57.175 12.355 57.6 13.1 ;
      RECT 10.325 13.1 12.175 13.77 ;
      RECT 47.355 13.355 48.6 14.1 ;
      RECT 3.9 14.355 4.645 14.4 ;
      RECT 10.4 14.355 11.645 15.1 ;
      RECT 18.9 14.355 19.645 14.4 ;
      RECT 25.4 14.355 26.645 15.1 ;
      RECT 33.355 14.355 34.6 14.4 ;
      RECT 40.355 14.355 41.1 15.1 ;
      RECT 48.355 14.355 49.6 14.4 ;
      RECT 55.355 14.355 56.1 15.1 ;
      RECT 3.9 14.4 10.4 15.1 ;
      RECT 18.9 14.4 25.4 15.1 ;
      RECT 33.355 14.4 40.355 15.1 ;
      RECT 48.355 14.4 55.355 15.1 ;
      RECT 31.355 14.855 31.645 15.145 ;
      RECT 27.4 14.9 31.355 15.1 ;
      RECT 27.4 15.1 27.6 15.355 ;
      RECT 25.855 15.355 26.145 15.645 ;
      RECT 28.355 15.355 28.645 15.645 ;
      RECT 33.855 15.355 34.145 15.645 ;
      RECT 26.145 15.4 27.355 15.6 ;
      RECT 28.645 15.4 32.355 15.6 ;
      RECT 32.645 15.4 33.855 15.6 ;
      RECT 32.355 15.855 32.645 16.145 ;
      RECT 10.9 15.9 32.355 16.1 ;
      RECT 10.9 16.1 11.1 16.355 ;
      RECT 10.855 16.355 11.145 16.645 ;
      RECT 13.355 16.355 14.1 16.4 ;
      RECT 23.855 16.355 24.6 17.1 ;
      RECT 27.355 16.355 27.645 16.4 ;
      RECT 48.855 16.355 49.145 16.645 ;
      RECT 13.355 16.4 23.855 17.1 ;
      RECT 27.355 16.4 48.855 16.6 ;
      RECT 27.355 16.6 27.645 16.645 ;
      RECT 10.4 17.355 11.645 18.1 ;
      RECT 25.4 17.355 26.645 18.1 ;
      RECT 33.355 17.355 34.6 18.1 ;
      RECT 48.355 17.355 49.6 18.1 ;
      RECT 12.355 18.355 13.1 18.4 ;
      RECT 47.355 18.355 48.1 19.1 ;
      RECT 12.355 18.4 47.355 19.1 ;
    LAYER Metal3 ;
      RECT 24.4 2.25 24.6 3.355 ;
      RECT 35.4 2.25 35.6 3.355 ;
      RECT 15.855 2.855 16.145 3.145 ;
      RECT 20.355 2.855 21.1 3.6 ;
      RECT 15.9 3.145 16.1 3.355 ;
      RECT 15.855 3.355 16.145 3.645 ;
      RECT 24.355 3.355 24.645 3.645 ;
      RECT 35.355 3.355 35.645 3.645 ;
      RECT 41.355 3.355 42.1 4.1 ;
      RECT 20.4 3.6 21.1 4.355 ;
      RECT 41.4 4.1 42.1 4.355 ;
      RECT 20.355 4.355 21.1 5.1 ;
      RECT 41.355 4.355 42.1 5.1 ;
      RECT 4.355 5.355 5.1 6.1 ;
      RECT 11.855 5.355 12.6 5.4 ;
      RECT 12.855 5.355 13.6 6.1 ;
      RECT 18.855 5.355 19.6 5.4 ;
      RECT 24.855 5.355 25.6 6.1 ;
      RECT 34.355 5.355 35.1 6.1 ;
      RECT 40.855 5.355 41.6 6.1 ;
      RECT 46.355 5.355 47.1 5.4 ;
      RECT 47.355 5.355 48.1 6.1 ;
      RECT 54.855 5.355 55.6 6.1 ;
      RECT 5.1 5.4 5.6 6.1 ;
      RECT 11.855 5.4 12.855 6.1 ;
      RECT 18.855 5.4 24.855 6.1 ;
      RECT 46.355 5.4 47.355 6.1 ;
      RECT 4.9 6.1 5.6 7.355 ;
      RECT 34.4 6.1 35.1 6.355 ;
      RECT 40.9 6.1 41.6 6.355 ;
      RECT 54.9 6.1 55.6 7.355 ;
      RECT 9.855 6.355 10.6 7.1 ;
      RECT 18.355 6.355 19.1 7.1 ;
      RECT 19.855 6.355 20.6 7.1 ;
      RECT 24.355 6.355 25.1 7.1 ;
      RECT 33.355 6.355 34.1 7.1 ;
      RECT 34.355 6.355 35.1 7.1 ;
      RECT 40.855 6.355 41.6 7.1 ;
      RECT 42.355 6.355 43.1 7.1 ;
      RECT 57.355 6.355 58.1 7.1 ;
      RECT 9.9 7.1 10.6 12.355 ;
      RECT 18.4 7.1 19.1 8.855 ;
      RECT 19.9 7.1 20.6 7.355 ;
      RECT 24.4 7.1 25.1 8.6 ;
      RECT 33.4 7.1 34.1 8.855 ;
      RECT 42.4 7.1 43.1 12.355 ;
      RECT 57.4 7.1 58.1 12.355 ;
      RECT 4.855 7.355 5.6 8.1 ;
      RECT 19.855 7.355 20.6 8.1 ;
      RECT 54.855 7.355 55.6 8.1 ;
      RECT 23.9 7.9 24.4 16.355 ;
      RECT 24.4 8.6 24.6 17.1 ;
      RECT 18.355 8.855 19.1 9.6 ;
      RECT 24.855 8.855 25.6 9.6 ;
      RECT 32.355 8.855 33.1 9.6 ;
      RECT 33.355 8.855 34.1 9.6 ;
      RECT 57.355 8.855 57.4 9.6 ;
      RECT 24.9 9.6 25.6 12.355 ;
      RECT 32.4 9.6 33.1 12.355 ;
      RECT 19.855 9.855 20.6 10.6 ;
      RECT 42.355 9.855 42.4 10.6 ;
      RECT 19.9 10.6 20.6 12.355 ;
      RECT 4.855 10.855 5.6 11.6 ;
      RECT 13.355 10.855 14.1 11.6 ;
      RECT 4.9 11.6 5.6 12.355 ;
      RECT 13.4 11.6 14.1 16.355 ;
      RECT 4.355 12.355 5.6 13.1 ;
      RECT 9.855 12.355 10.6 13.1 ;
      RECT 11.855 12.355 12.6 13.1 ;
      RECT 19.355 12.355 20.6 13.1 ;
      RECT 24.855 12.355 25.6 13.1 ;
      RECT 32.355 12.355 33.1 13.1 ;
      RECT 41.855 12.355 43.1 13.1 ;
      RECT 56.855 12.355 58.1 13.1 ;
      RECT 11.9 13.1 12.6 13.4 ;
      RECT 47.355 13.355 48.1 14.1 ;
      RECT 11.9 13.4 13.1 14.1 ;
      RECT 12.4 14.1 13.1 18.355 ;
      RECT 47.4 14.1 48.1 18.355 ;
      RECT 10.4 14.355 11.145 15.1 ;
      RECT 25.4 14.355 26.145 15.1 ;
      RECT 33.855 14.355 34.6 15.1 ;
      RECT 48.855 14.355 49.6 15.1 ;
      RECT 10.4 15.1 11.1 17.355 ;
      RECT 25.4 15.1 26.1 17.355 ;
      RECT 33.9 15.1 34.6 17.355 ;
      RECT 48.9 15.1 49.6 17.355 ;
      RECT 26.1 15.355 26.145 15.645 ;
      RECT 33.855 15.355 33.9 15.645 ;
      RECT 11.1 16.355 11.145 16.645 ;
      RECT 13.355 16.355 14.1 17.1 ;
      RECT 23.855 16.355 24.4 17.1 ;
      RECT 48.855 16.355 48.9 16.645 ;
      RECT 10.4 17.355 11.145 18.1 ;
      RECT 25.4 17.355 26.145 18.1 ;
      RECT 33.855 17.355 34.6 18.1 ;
      RECT 48.855 17.355 49.6 18.1 ;
      RECT 12.355 18.355 13.1 19.1 ;
      RECT 47.355 18.355 48.1 19.1 ;
  END
END cml_dff

END LIBRARY
