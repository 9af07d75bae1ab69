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
        RECT 0 19.75 52.5 22.25 ;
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
        RECT 0 -1.25 52.5 1.25 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 3.5 1.25 4 1.69 ;
      RECT 23.27 1.25 23.73 1.37 ;
      RECT 28.77 1.25 29.23 1.37 ;
      RECT 18.855 1.855 19.145 2.145 ;
      RECT 33.855 1.855 34.145 2.145 ;
      RECT 23.27 2.13 24.1 2.85 ;
      RECT 28.77 2.13 29.6 2.85 ;
      RECT 18.9 2.145 19.1 3.24 ;
      RECT 33.9 2.145 34.1 3.24 ;
      RECT 23.15 2.15 23.27 2.85 ;
      RECT 28.65 2.15 28.77 2.85 ;
      RECT 11.855 2.355 12.145 2.645 ;
      RECT 13.355 2.355 13.645 2.645 ;
      RECT 38.855 2.355 39.145 2.645 ;
      RECT 40.355 2.355 40.645 2.645 ;
      RECT 11.9 2.645 12.1 3.24 ;
      RECT 13.4 2.645 13.6 6.855 ;
      RECT 38.9 2.645 39.1 6.855 ;
      RECT 40.4 2.645 40.6 3.24 ;
      RECT 26.27 3.07 27.1 3.85 ;
      RECT 26.15 3.15 26.27 3.85 ;
      RECT 10.275 3.24 12.225 3.48 ;
      RECT 17.775 3.24 19.725 3.48 ;
      RECT 32.775 3.24 34.725 3.48 ;
      RECT 40.275 3.24 42.225 3.48 ;
      RECT 10.9 3.715 11.6 5.27 ;
      RECT 18.4 3.715 19.1 5.27 ;
      RECT 33.4 3.715 34.1 5.27 ;
      RECT 40.9 3.715 41.6 5.27 ;
      RECT 26.27 4.13 27.1 5.1 ;
      RECT 10.325 5.51 12.175 5.65 ;
      RECT 17.825 5.51 20.1 6.6 ;
      RECT 32.825 5.51 34.675 5.65 ;
      RECT 40.325 5.51 42.6 6.35 ;
      RECT 10.15 5.65 12.175 6.35 ;
      RECT 32.65 5.65 34.675 6.35 ;
      RECT 13.355 6.855 13.645 7.145 ;
      RECT 20.355 6.855 20.645 7.145 ;
      RECT 38.855 6.855 39.145 7.145 ;
      RECT 20.4 7.145 20.6 11.9 ;
      RECT 31.855 7.355 32.145 7.645 ;
      RECT 31.9 7.645 32.1 11.9 ;
      RECT 18.855 9.855 19.145 10.145 ;
      RECT 33.355 9.855 33.645 10.145 ;
      RECT 18.9 10.145 19.1 11.24 ;
      RECT 33.4 10.145 33.6 11.24 ;
      RECT 4.355 10.355 4.645 10.645 ;
      RECT 10.355 10.355 10.645 10.645 ;
      RECT 41.855 10.355 42.145 10.645 ;
      RECT 47.855 10.355 48.145 10.645 ;
      RECT 4.4 10.645 4.6 11.24 ;
      RECT 10.4 10.645 10.6 11.24 ;
      RECT 41.9 10.645 42.1 11.24 ;
      RECT 47.9 10.645 48.1 11.24 ;
      RECT 22.77 10.9 25.73 11.93 ;
      RECT 26.77 10.9 29.73 11.93 ;
      RECT 2.775 11.24 4.725 11.48 ;
      RECT 10.275 11.24 12.225 11.48 ;
      RECT 17.775 11.24 19.725 11.48 ;
      RECT 32.775 11.24 34.725 11.48 ;
      RECT 40.275 11.24 42.225 11.48 ;
      RECT 47.775 11.24 49.725 11.48 ;
      RECT 11.9 11.48 12.1 12.1 ;
      RECT 40.4 11.48 40.6 12.1 ;
      RECT 3.4 11.715 4.1 13.27 ;
      RECT 10.9 11.715 11.6 13.27 ;
      RECT 18.4 11.715 19.1 13.27 ;
      RECT 33.4 11.715 34.1 13.27 ;
      RECT 40.9 11.715 41.6 13.27 ;
      RECT 48.4 11.715 49.1 13.27 ;
      RECT 12.1 11.9 12.6 12.1 ;
      RECT 19.9 11.9 20.1 13.4 ;
      RECT 20.1 11.9 20.6 12.1 ;
      RECT 31.9 11.9 32.4 12.1 ;
      RECT 32.4 11.9 32.6 13.4 ;
      RECT 39.9 11.9 40.4 12.1 ;
      RECT 22.855 11.93 23.6 12.1 ;
      RECT 26.855 11.93 27.6 12.1 ;
      RECT 12.4 12.1 12.6 19.75 ;
      RECT 39.9 12.1 40.1 19.75 ;
      RECT 22.77 12.57 25.73 13.6 ;
      RECT 26.77 12.57 30.1 13.6 ;
      RECT 19.4 13.4 20.1 13.51 ;
      RECT 32.4 13.4 32.825 13.6 ;
      RECT 32.825 13.4 33.1 14.35 ;
      RECT 2.825 13.51 5.1 14.71 ;
      RECT 9.9 13.51 12.175 14.71 ;
      RECT 17.825 13.51 20.1 13.6 ;
      RECT 33.1 13.51 34.675 13.65 ;
      RECT 40.325 13.51 42.6 14.71 ;
      RECT 47.4 13.51 49.675 14.71 ;
      RECT 17.825 13.6 19.675 14.35 ;
      RECT 17.65 13.65 17.825 14.35 ;
      RECT 33.1 13.65 34.85 14.35 ;
      RECT 7.855 13.855 8.145 14.145 ;
      RECT 44.355 13.855 44.645 14.145 ;
      RECT 7.9 14.145 8.1 15.355 ;
      RECT 44.4 14.145 44.6 15.355 ;
      RECT 7.855 15.355 8.145 15.645 ;
      RECT 44.355 15.355 44.645 15.645 ;
      RECT 6.9 17.17 7.645 18.6 ;
      RECT 7.645 17.17 8.1 18.37 ;
      RECT 44.4 17.17 44.855 18.37 ;
      RECT 44.855 17.17 45.6 18.6 ;
      RECT 7.02 19.63 7.98 19.75 ;
      RECT 44.52 19.63 45.48 19.75 ;
    LAYER Metal2 ;
      RECT 18.355 1.855 18.645 1.9 ;
      RECT 18.855 1.855 19.145 2.145 ;
      RECT 33.355 1.855 33.645 1.9 ;
      RECT 33.855 1.855 34.145 2.145 ;
      RECT 18.355 1.9 18.855 2.1 ;
      RECT 33.355 1.9 33.855 2.1 ;
      RECT 18.355 2.1 18.645 2.145 ;
      RECT 33.355 2.1 33.645 2.145 ;
      RECT 23.15 2.15 23.6 3.1 ;
      RECT 23.6 2.15 23.85 2.85 ;
      RECT 28.65 2.15 28.9 2.85 ;
      RECT 28.9 2.15 29.35 2.9 ;
      RECT 11.855 2.355 12.145 2.4 ;
      RECT 13.355 2.355 13.645 2.645 ;
      RECT 38.855 2.355 39.145 2.4 ;
      RECT 40.355 2.355 40.645 2.645 ;
      RECT 11.855 2.4 13.355 2.6 ;
      RECT 38.855 2.4 40.355 2.6 ;
      RECT 11.855 2.6 12.145 2.645 ;
      RECT 38.855 2.6 39.145 2.645 ;
      RECT 19.65 2.65 20.35 2.9 ;
      RECT 32.15 2.65 32.85 3.35 ;
      RECT 19.65 2.9 20.35 3.35 ;
      RECT 20.35 2.9 23.15 3.1 ;
      RECT 28.9 2.9 32.15 3.1 ;
      RECT 26.15 3.15 26.85 3.4 ;
      RECT 27.15 3.15 27.85 3.85 ;
      RECT 26.15 3.4 27.15 3.6 ;
      RECT 26.15 3.6 26.85 3.85 ;
      RECT 19.15 3.65 19.85 4.35 ;
      RECT 32.65 3.65 33.35 4.35 ;
      RECT 10.325 3.715 12.175 4.855 ;
      RECT 17.825 3.715 19.15 4.35 ;
      RECT 33.35 3.715 34.675 4.35 ;
      RECT 40.325 3.715 41.1 4.855 ;
      RECT 41.1 3.715 42.175 5.27 ;
      RECT 17.825 4.35 19.675 5.27 ;
      RECT 32.825 4.35 34.675 5.27 ;
      RECT 26.355 4.355 27.1 4.4 ;
      RECT 30.355 4.355 31.1 5.1 ;
      RECT 26.355 4.4 30.355 5.1 ;
      RECT 10.325 4.855 11.855 5.27 ;
      RECT 11.855 4.855 12.6 5.6 ;
      RECT 39.855 4.855 41.1 5.6 ;
      RECT 4.65 5.65 5.35 5.9 ;
      RECT 10.15 5.65 10.85 6.35 ;
      RECT 27.15 5.65 27.85 5.9 ;
      RECT 32.65 5.65 33.35 6.35 ;
      RECT 41.65 5.65 42.35 5.9 ;
      RECT 47.15 5.65 47.85 6.35 ;
      RECT 19.355 5.855 20.1 5.9 ;
      RECT 21.355 5.855 22.1 6.6 ;
      RECT 4.65 5.9 10.15 6.1 ;
      RECT 19.355 5.9 21.355 6.6 ;
      RECT 27.15 5.9 32.65 6.1 ;
      RECT 41.65 5.9 47.15 6.1 ;
      RECT 4.65 6.1 5.35 6.35 ;
      RECT 27.15 6.1 27.85 6.35 ;
      RECT 41.65 6.1 42.35 6.35 ;
      RECT 13.355 6.855 13.645 7.145 ;
      RECT 20.355 6.855 20.645 6.9 ;
      RECT 38.855 6.855 39.145 7.145 ;
      RECT 20.355 6.9 38.855 7.1 ;
      RECT 20.355 7.1 20.645 7.145 ;
      RECT 13.4 7.145 13.6 7.4 ;
      RECT 31.855 7.355 32.145 7.645 ;
      RECT 13.4 7.4 31.855 7.6 ;
      RECT 12.355 7.855 13.1 7.9 ;
      RECT 30.355 7.855 31.1 7.9 ;
      RECT 39.855 7.855 40.6 8.6 ;
      RECT 12.355 7.9 39.855 8.6 ;
      RECT 18.855 9.855 19.145 10.145 ;
      RECT 33.355 9.855 33.645 10.145 ;
      RECT 18.645 9.9 18.855 10.1 ;
      RECT 33.645 9.9 33.855 10.1 ;
      RECT 4.355 10.355 4.645 10.4 ;
      RECT 10.355 10.355 10.645 10.645 ;
      RECT 41.855 10.355 42.145 10.4 ;
      RECT 47.855 10.355 48.145 10.645 ;
      RECT 4.355 10.4 10.355 10.6 ;
      RECT 41.855 10.4 47.855 10.6 ;
      RECT 4.355 10.6 4.645 10.645 ;
      RECT 41.855 10.6 42.145 10.645 ;
      RECT 21.355 11.355 22.1 11.4 ;
      RECT 22.855 11.355 23.6 11.4 ;
      RECT 26.855 11.355 27.6 12.1 ;
      RECT 21.355 11.4 26.855 12.1 ;
      RECT 4.15 11.65 4.85 12.35 ;
      RECT 47.65 11.65 48.35 12.35 ;
      RECT 2.825 11.715 4.15 12.35 ;
      RECT 10.325 11.715 12.175 12.65 ;
      RECT 17.825 11.715 19.675 12.855 ;
      RECT 32.825 11.715 33.6 12.855 ;
      RECT 33.6 11.715 34.675 13.27 ;
      RECT 40.325 11.715 42.175 12.65 ;
      RECT 48.35 11.715 49.675 12.35 ;
      RECT 2.825 12.35 4.675 13.27 ;
      RECT 47.825 12.35 49.675 13.27 ;
      RECT 10.325 12.65 11.65 13.27 ;
      RECT 11.65 12.65 12.35 13.35 ;
      RECT 40.15 12.65 40.85 13.35 ;
      RECT 40.85 12.65 42.175 13.27 ;
      RECT 17.825 12.855 19.355 13.27 ;
      RECT 19.355 12.855 20.1 13.6 ;
      RECT 20.355 12.855 21.1 12.9 ;
      RECT 22.855 12.855 23.6 13.6 ;
      RECT 29.355 12.855 30.1 12.9 ;
      RECT 31.355 12.855 32.1 13.6 ;
      RECT 32.355 12.855 33.6 13.6 ;
      RECT 20.355 12.9 22.855 13.6 ;
      RECT 29.355 12.9 31.355 13.6 ;
      RECT 12.15 13.65 12.85 13.9 ;
      RECT 17.65 13.65 18.35 14.35 ;
      RECT 34.15 13.65 34.85 13.9 ;
      RECT 39.65 13.65 40.35 14.35 ;
      RECT 3.9 13.855 4.645 13.9 ;
      RECT 7.855 13.855 8.145 13.9 ;
      RECT 9.4 13.855 10.645 14.6 ;
      RECT 41.855 13.855 43.1 13.9 ;
      RECT 44.355 13.855 44.645 13.9 ;
      RECT 47.855 13.855 48.6 14.6 ;
      RECT 3.9 13.9 9.4 14.1 ;
      RECT 12.15 13.9 17.65 14.1 ;
      RECT 34.15 13.9 39.65 14.1 ;
      RECT 41.855 13.9 47.855 14.1 ;
      RECT 3.9 14.1 4.645 14.6 ;
      RECT 7.855 14.1 8.145 14.145 ;
      RECT 12.15 14.1 12.85 14.35 ;
      RECT 34.15 14.1 34.85 14.35 ;
      RECT 41.855 14.1 43.1 14.6 ;
      RECT 44.355 14.1 44.645 14.145 ;
      RECT 7.855 15.355 8.145 15.645 ;
      RECT 44.355 15.355 44.645 15.645 ;
      RECT 7.645 15.4 7.855 15.6 ;
      RECT 44.645 15.4 44.855 15.6 ;
      RECT 6.9 17.855 7.645 17.9 ;
      RECT 9.4 17.855 10.145 18.6 ;
      RECT 42.355 17.855 43.1 17.9 ;
      RECT 44.855 17.855 45.6 18.6 ;
      RECT 6.9 17.9 9.4 18.6 ;
      RECT 42.355 17.9 44.855 18.6 ;
    LAYER Metal3 ;
      RECT 19.65 2.65 20.35 3.35 ;
      RECT 32.15 2.65 32.85 3.35 ;
      RECT 27.15 3.15 27.85 3.85 ;
      RECT 19.9 3.35 20.1 4.1 ;
      RECT 32.4 3.35 32.6 4.1 ;
      RECT 19.15 3.65 19.9 4.1 ;
      RECT 32.6 3.65 33.35 4.1 ;
      RECT 27.4 3.85 27.6 5.65 ;
      RECT 19.15 4.1 19.85 4.35 ;
      RECT 32.65 4.1 33.35 4.35 ;
      RECT 30.355 4.355 31.1 5.1 ;
      RECT 11.855 4.855 12.6 5.6 ;
      RECT 39.855 4.855 40.6 5.6 ;
      RECT 12.6 4.9 13.1 5.6 ;
      RECT 30.4 5.1 31.1 7.855 ;
      RECT 12.4 5.6 13.1 7.855 ;
      RECT 39.9 5.6 40.6 7.855 ;
      RECT 4.65 5.65 5.35 6.35 ;
      RECT 27.15 5.65 27.85 6.35 ;
      RECT 47.15 5.65 47.85 6.35 ;
      RECT 21.355 5.855 22.1 6.6 ;
      RECT 4.9 6.35 5.1 11.65 ;
      RECT 47.4 6.35 47.6 11.65 ;
      RECT 21.4 6.6 22.1 11.355 ;
      RECT 12.355 7.855 13.1 8.6 ;
      RECT 30.355 7.855 31.1 8.6 ;
      RECT 39.855 7.855 40.6 8.6 ;
      RECT 21.355 11.355 22.1 12.1 ;
      RECT 4.15 11.65 5.1 12.1 ;
      RECT 47.4 11.65 48.35 12.1 ;
      RECT 4.15 12.1 4.85 12.35 ;
      RECT 47.65 12.1 48.35 12.35 ;
      RECT 11.65 12.65 12.35 12.9 ;
      RECT 40.15 12.65 40.85 12.9 ;
      RECT 19.355 12.855 20.1 12.9 ;
      RECT 20.355 12.855 21.1 13.6 ;
      RECT 31.355 12.855 32.1 12.9 ;
      RECT 32.355 12.855 33.1 13.6 ;
      RECT 11.65 12.9 12.4 13.35 ;
      RECT 12.4 12.9 12.6 13.65 ;
      RECT 19.355 12.9 20.355 13.6 ;
      RECT 31.355 12.9 32.355 13.6 ;
      RECT 39.9 12.9 40.1 13.65 ;
      RECT 40.1 12.9 40.85 13.35 ;
      RECT 12.15 13.65 12.85 14.35 ;
      RECT 39.65 13.65 40.35 14.35 ;
      RECT 9.4 13.855 10.145 14.6 ;
      RECT 42.355 13.855 43.1 14.6 ;
      RECT 9.4 14.6 10.1 17.855 ;
      RECT 42.4 14.6 43.1 17.855 ;
      RECT 9.4 17.855 10.145 18.6 ;
      RECT 42.355 17.855 43.1 18.6 ;
  END
END gilbert_gain

END LIBRARY
