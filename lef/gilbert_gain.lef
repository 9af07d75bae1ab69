VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gilbert_gain
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gilbert_gain 0 0 ;
  SIZE 52.5 BY 21 ;
  SYMMETRY X Y ;
  SITE AGILSite ;
  PIN GND
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 18.75 52.5 23.25 ;
    END
  END GND
  PIN IN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.855 9.855 34.145 10.145 ;
    END
  END IN_N
  PIN IN_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.355 9.855 18.645 10.145 ;
    END
  END IN_P
  PIN OUT_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.355 15.355 7.645 15.645 ;
    END
  END OUT_N
  PIN OUT_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 44.855 15.355 45.145 15.645 ;
    END
  END OUT_P
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.75 52.5 2.25 ;
    END
  END VB
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -2.25 52.5 2.25 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 23.27 2.25 23.73 2.37 ;
      RECT 28.77 2.25 29.23 2.37 ;
      RECT 28.65 2.65 28.77 3.35 ;
      RECT 28.77 2.65 29.6 3.43 ;
      RECT 11.855 2.855 12.145 3.145 ;
      RECT 18.855 2.855 19.145 3.145 ;
      RECT 33.855 2.855 34.145 3.145 ;
      RECT 40.355 2.855 40.645 3.145 ;
      RECT 23.27 3.13 24.1 3.85 ;
      RECT 11.9 3.145 12.1 3.74 ;
      RECT 18.9 3.145 19.1 3.74 ;
      RECT 33.9 3.145 34.1 3.74 ;
      RECT 40.4 3.145 40.6 3.74 ;
      RECT 23.15 3.15 23.27 3.85 ;
      RECT 26.27 3.57 27.1 4.35 ;
      RECT 26.15 3.65 26.27 4.35 ;
      RECT 10.275 3.74 12.225 3.98 ;
      RECT 17.775 3.74 19.725 3.98 ;
      RECT 32.775 3.74 34.725 3.98 ;
      RECT 40.275 3.74 42.225 3.98 ;
      RECT 10.9 4.215 11.6 5.77 ;
      RECT 18.4 4.215 19.1 5.77 ;
      RECT 33.4 4.215 34.1 5.77 ;
      RECT 40.9 4.215 41.6 5.77 ;
      RECT 26.27 4.63 27.1 5.6 ;
      RECT 10.325 6.01 12.175 6.15 ;
      RECT 17.825 6.01 20.1 7.1 ;
      RECT 32.825 6.01 34.675 6.15 ;
      RECT 40.325 6.01 42.6 6.85 ;
      RECT 10.15 6.15 12.175 6.85 ;
      RECT 32.65 6.15 34.675 6.85 ;
      RECT 20.355 7.355 20.645 7.645 ;
      RECT 20.4 7.645 20.6 12.4 ;
      RECT 31.855 7.855 32.145 8.145 ;
      RECT 31.9 8.145 32.1 12.4 ;
      RECT 18.855 9.855 19.145 10.145 ;
      RECT 33.355 9.855 33.645 10.145 ;
      RECT 18.9 10.145 19.1 11.74 ;
      RECT 33.4 10.145 33.6 11.74 ;
      RECT 4.355 10.855 4.645 11.145 ;
      RECT 10.355 10.855 10.645 11.145 ;
      RECT 41.855 10.855 42.145 11.145 ;
      RECT 47.855 10.855 48.145 11.145 ;
      RECT 4.4 11.145 4.6 11.74 ;
      RECT 10.4 11.145 10.6 11.74 ;
      RECT 41.9 11.145 42.1 11.74 ;
      RECT 47.9 11.145 48.1 11.74 ;
      RECT 22.77 11.4 25.73 12.43 ;
      RECT 26.77 11.4 29.73 12.43 ;
      RECT 2.775 11.74 4.725 11.98 ;
      RECT 10.275 11.74 12.225 11.98 ;
      RECT 17.775 11.74 19.725 11.98 ;
      RECT 32.775 11.74 34.725 11.98 ;
      RECT 40.275 11.74 42.225 11.98 ;
      RECT 47.775 11.74 49.725 11.98 ;
      RECT 11.9 11.98 12.1 12.6 ;
      RECT 40.4 11.98 40.6 12.6 ;
      RECT 3.4 12.215 4.1 13.77 ;
      RECT 10.9 12.215 11.6 13.77 ;
      RECT 18.4 12.215 19.1 13.77 ;
      RECT 33.4 12.215 34.1 13.77 ;
      RECT 40.9 12.215 41.6 13.77 ;
      RECT 48.4 12.215 49.1 13.77 ;
      RECT 12.1 12.4 12.6 12.6 ;
      RECT 19.9 12.4 20.1 13.9 ;
      RECT 20.1 12.4 20.6 12.6 ;
      RECT 31.9 12.4 32.4 12.6 ;
      RECT 32.4 12.4 32.6 13.9 ;
      RECT 39.9 12.4 40.4 12.6 ;
      RECT 22.855 12.43 23.6 12.6 ;
      RECT 26.855 12.43 27.6 12.6 ;
      RECT 12.4 12.6 12.6 18.75 ;
      RECT 39.9 12.6 40.1 18.75 ;
      RECT 22.77 13.07 25.73 14.1 ;
      RECT 26.77 13.07 30.1 14.1 ;
      RECT 19.4 13.9 20.1 14.01 ;
      RECT 32.4 13.9 32.825 14.1 ;
      RECT 32.825 13.9 33.1 14.85 ;
      RECT 2.825 14.01 5.1 15.21 ;
      RECT 9.9 14.01 12.175 15.21 ;
      RECT 17.825 14.01 20.1 14.1 ;
      RECT 33.1 14.01 34.675 14.15 ;
      RECT 40.325 14.01 42.6 15.21 ;
      RECT 47.4 14.01 49.675 15.21 ;
      RECT 17.825 14.1 19.675 14.85 ;
      RECT 17.65 14.15 17.825 14.85 ;
      RECT 33.1 14.15 34.85 14.85 ;
      RECT 6.9 16.67 7.645 18.1 ;
      RECT 7.645 16.67 8.1 17.87 ;
      RECT 44.4 16.67 44.855 17.87 ;
      RECT 44.855 16.67 45.6 18.1 ;
    LAYER Metal2 ;
      RECT 28.65 2.65 29.35 2.9 ;
      RECT 32.15 2.65 32.85 3.35 ;
      RECT 11.855 2.855 12.145 2.9 ;
      RECT 12.855 2.855 13.145 3.145 ;
      RECT 18.355 2.855 18.645 2.9 ;
      RECT 18.855 2.855 19.145 3.145 ;
      RECT 33.355 2.855 33.645 2.9 ;
      RECT 33.855 2.855 34.145 3.145 ;
      RECT 39.355 2.855 39.645 2.9 ;
      RECT 40.355 2.855 40.645 3.145 ;
      RECT 11.855 2.9 12.855 3.1 ;
      RECT 18.355 2.9 18.855 3.1 ;
      RECT 28.65 2.9 32.15 3.1 ;
      RECT 33.355 2.9 33.855 3.1 ;
      RECT 39.355 2.9 40.355 3.1 ;
      RECT 11.855 3.1 12.145 3.145 ;
      RECT 18.355 3.1 18.645 3.145 ;
      RECT 28.65 3.1 29.35 3.35 ;
      RECT 33.355 3.1 33.645 3.145 ;
      RECT 39.355 3.1 39.645 3.145 ;
      RECT 19.65 3.15 20.35 3.4 ;
      RECT 23.15 3.15 23.85 3.85 ;
      RECT 19.65 3.4 23.15 3.6 ;
      RECT 19.65 3.6 20.35 3.85 ;
      RECT 26.15 3.65 26.85 3.9 ;
      RECT 30.65 3.65 31.35 4.35 ;
      RECT 26.15 3.9 30.65 4.1 ;
      RECT 26.15 4.1 26.85 4.35 ;
      RECT 19.15 4.15 19.85 4.85 ;
      RECT 32.65 4.15 33.35 4.85 ;
      RECT 10.325 4.215 12.175 5.355 ;
      RECT 17.825 4.215 19.15 4.85 ;
      RECT 33.35 4.215 34.675 4.85 ;
      RECT 40.325 4.215 41.1 5.355 ;
      RECT 41.1 4.215 42.175 5.77 ;
      RECT 17.825 4.85 19.675 5.77 ;
      RECT 32.825 4.85 34.675 5.77 ;
      RECT 26.355 4.855 27.1 4.9 ;
      RECT 29.355 4.855 30.1 5.6 ;
      RECT 26.355 4.9 29.355 5.6 ;
      RECT 10.325 5.355 11.855 5.77 ;
      RECT 11.855 5.355 12.6 6.1 ;
      RECT 39.855 5.355 41.1 6.1 ;
      RECT 4.65 6.15 5.35 6.4 ;
      RECT 10.15 6.15 10.85 6.85 ;
      RECT 30.65 6.15 31.35 6.4 ;
      RECT 32.65 6.15 33.35 6.85 ;
      RECT 41.65 6.15 42.35 6.4 ;
      RECT 47.15 6.15 47.85 6.85 ;
      RECT 19.355 6.355 20.1 6.4 ;
      RECT 21.355 6.355 22.1 7.1 ;
      RECT 4.65 6.4 10.15 6.6 ;
      RECT 19.355 6.4 21.355 7.1 ;
      RECT 30.65 6.4 32.65 6.6 ;
      RECT 41.65 6.4 47.15 6.6 ;
      RECT 4.65 6.6 5.35 6.85 ;
      RECT 30.65 6.6 31.35 6.85 ;
      RECT 41.65 6.6 42.35 6.85 ;
      RECT 12.855 7.355 13.145 7.645 ;
      RECT 20.355 7.355 20.645 7.4 ;
      RECT 39.355 7.355 39.645 7.645 ;
      RECT 20.355 7.4 39.355 7.6 ;
      RECT 20.355 7.6 20.645 7.645 ;
      RECT 12.9 7.645 13.1 7.9 ;
      RECT 31.855 7.855 32.145 8.145 ;
      RECT 12.9 7.9 31.855 8.1 ;
      RECT 11.855 8.355 12.6 8.4 ;
      RECT 29.355 8.355 30.1 8.4 ;
      RECT 39.855 8.355 40.6 9.1 ;
      RECT 11.855 8.4 39.855 9.1 ;
      RECT 18.855 9.855 19.145 10.145 ;
      RECT 33.355 9.855 33.645 10.145 ;
      RECT 18.645 9.9 18.855 10.1 ;
      RECT 33.645 9.9 33.855 10.1 ;
      RECT 4.355 10.855 4.645 10.9 ;
      RECT 10.355 10.855 10.645 11.145 ;
      RECT 41.855 10.855 42.145 10.9 ;
      RECT 47.855 10.855 48.145 11.145 ;
      RECT 4.355 10.9 10.355 11.1 ;
      RECT 41.855 10.9 47.855 11.1 ;
      RECT 4.355 11.1 4.645 11.145 ;
      RECT 41.855 11.1 42.145 11.145 ;
      RECT 21.355 11.855 22.1 11.9 ;
      RECT 22.855 11.855 23.6 11.9 ;
      RECT 26.855 11.855 27.6 12.6 ;
      RECT 21.355 11.9 26.855 12.6 ;
      RECT 4.15 12.15 4.85 12.85 ;
      RECT 47.65 12.15 48.35 12.85 ;
      RECT 2.825 12.215 4.15 12.85 ;
      RECT 10.325 12.215 12.175 13.15 ;
      RECT 17.825 12.215 19.675 13.355 ;
      RECT 32.825 12.215 33.6 13.355 ;
      RECT 33.6 12.215 34.675 13.77 ;
      RECT 40.325 12.215 42.175 13.15 ;
      RECT 48.35 12.215 49.675 12.85 ;
      RECT 2.825 12.85 4.675 13.77 ;
      RECT 47.825 12.85 49.675 13.77 ;
      RECT 10.325 13.15 11.65 13.77 ;
      RECT 11.65 13.15 12.35 13.85 ;
      RECT 40.15 13.15 40.85 13.85 ;
      RECT 40.85 13.15 42.175 13.77 ;
      RECT 17.825 13.355 19.355 13.77 ;
      RECT 19.355 13.355 20.1 14.1 ;
      RECT 20.355 13.355 21.1 13.4 ;
      RECT 22.855 13.355 23.6 14.1 ;
      RECT 29.355 13.355 30.1 13.4 ;
      RECT 31.355 13.355 32.1 14.1 ;
      RECT 32.355 13.355 33.6 14.1 ;
      RECT 20.355 13.4 22.855 14.1 ;
      RECT 29.355 13.4 31.355 14.1 ;
      RECT 12.15 14.15 12.85 14.4 ;
      RECT 17.65 14.15 18.35 14.85 ;
      RECT 34.15 14.15 34.85 14.4 ;
      RECT 39.65 14.15 40.35 14.85 ;
      RECT 3.9 14.355 4.645 14.4 ;
      RECT 8.9 14.355 9.645 14.4 ;
      RECT 9.9 14.355 10.645 15.1 ;
      RECT 41.855 14.355 42.6 14.4 ;
      RECT 42.855 14.355 43.6 14.4 ;
      RECT 47.855 14.355 48.6 15.1 ;
      RECT 3.9 14.4 9.9 14.6 ;
      RECT 12.15 14.4 17.65 14.6 ;
      RECT 34.15 14.4 39.65 14.6 ;
      RECT 41.855 14.4 47.855 14.6 ;
      RECT 3.9 14.6 4.645 15.1 ;
      RECT 8.9 14.6 9.645 15.1 ;
      RECT 12.15 14.6 12.85 14.85 ;
      RECT 34.15 14.6 34.85 14.85 ;
      RECT 41.855 14.6 42.6 15.1 ;
      RECT 42.855 14.6 43.6 15.1 ;
      RECT 9.355 15.355 9.645 15.645 ;
      RECT 42.855 15.355 43.145 15.645 ;
      RECT 7.645 15.4 9.355 15.6 ;
      RECT 43.145 15.4 44.855 15.6 ;
      RECT 6.9 17.355 7.645 17.4 ;
      RECT 8.9 17.355 9.645 18.1 ;
      RECT 42.855 17.355 43.6 17.4 ;
      RECT 44.855 17.355 45.6 18.1 ;
      RECT 6.9 17.4 8.9 18.1 ;
      RECT 42.855 17.4 44.855 18.1 ;
    LAYER Metal3 ;
      RECT 18.4 2.25 18.6 2.855 ;
      RECT 33.4 2.25 33.6 2.855 ;
      RECT 32.15 2.65 32.85 3.35 ;
      RECT 12.855 2.855 13.145 3.145 ;
      RECT 18.355 2.855 18.645 3.145 ;
      RECT 33.355 2.855 33.645 3.145 ;
      RECT 39.355 2.855 39.645 3.145 ;
      RECT 12.9 3.145 13.1 7.355 ;
      RECT 39.4 3.145 39.6 7.355 ;
      RECT 19.65 3.15 20.35 3.85 ;
      RECT 32.4 3.35 32.6 4.15 ;
      RECT 30.65 3.65 31.35 4.35 ;
      RECT 19.9 3.85 20.1 4.6 ;
      RECT 19.15 4.15 19.9 4.6 ;
      RECT 32.4 4.15 33.35 4.6 ;
      RECT 30.9 4.35 31.1 6.15 ;
      RECT 19.15 4.6 19.85 4.85 ;
      RECT 32.65 4.6 33.35 4.85 ;
      RECT 29.355 4.855 30.1 5.6 ;
      RECT 11.855 5.355 12.6 6.1 ;
      RECT 39.855 5.355 40.6 6.1 ;
      RECT 29.4 5.6 30.1 8.355 ;
      RECT 11.9 6.1 12.6 8.355 ;
      RECT 39.9 6.1 40.6 8.355 ;
      RECT 4.65 6.15 5.35 6.85 ;
      RECT 30.65 6.15 31.35 6.85 ;
      RECT 47.15 6.15 47.85 6.85 ;
      RECT 21.355 6.355 22.1 7.1 ;
      RECT 4.9 6.85 5.1 12.15 ;
      RECT 47.4 6.85 47.6 12.15 ;
      RECT 21.4 7.1 22.1 11.855 ;
      RECT 12.855 7.355 13.145 7.645 ;
      RECT 39.355 7.355 39.645 7.645 ;
      RECT 11.855 8.355 12.6 9.1 ;
      RECT 29.355 8.355 30.1 9.1 ;
      RECT 39.855 8.355 40.6 9.1 ;
      RECT 21.355 11.855 22.1 12.6 ;
      RECT 4.15 12.15 5.1 12.6 ;
      RECT 47.4 12.15 48.35 12.6 ;
      RECT 4.15 12.6 4.85 12.85 ;
      RECT 47.65 12.6 48.35 12.85 ;
      RECT 11.65 13.15 12.35 13.4 ;
      RECT 40.15 13.15 40.85 13.4 ;
      RECT 19.355 13.355 20.1 13.4 ;
      RECT 20.355 13.355 21.1 14.1 ;
      RECT 31.355 13.355 32.1 13.4 ;
      RECT 32.355 13.355 33.1 14.1 ;
      RECT 11.65 13.4 12.4 13.85 ;
      RECT 12.4 13.4 12.6 14.15 ;
      RECT 19.355 13.4 20.355 14.1 ;
      RECT 31.355 13.4 32.355 14.1 ;
      RECT 39.9 13.4 40.1 14.15 ;
      RECT 40.1 13.4 40.85 13.85 ;
      RECT 12.15 14.15 12.85 14.85 ;
      RECT 39.65 14.15 40.35 14.85 ;
      RECT 8.9 14.355 9.645 15.1 ;
      RECT 42.855 14.355 43.6 15.1 ;
      RECT 8.9 15.1 9.6 17.355 ;
      RECT 42.9 15.1 43.6 17.355 ;
      RECT 9.6 15.355 9.645 15.645 ;
      RECT 42.855 15.355 42.9 15.645 ;
      RECT 8.9 17.355 9.645 18.1 ;
      RECT 42.855 17.355 43.6 18.1 ;
  END
END gilbert_gain

END LIBRARY
