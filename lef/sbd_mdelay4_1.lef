VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sbd_mdelay4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sbd_mdelay4_1 0 0 ;
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.435 1.97 0.595 1.995 ;
        RECT 0.93 1.97 1.09 1.995 ;
        RECT 2.97 1.97 3.13 1.995 ;
        RECT 5.01 1.97 5.17 1.995 ;
        RECT 7.05 1.97 7.21 1.995 ;
        RECT 7.56 1.97 7.72 2.23 ;
        RECT 0.37 1.995 7.56 2.205 ;
        RECT 7.72 1.995 7.8 2.205 ;
        RECT 0.435 2.205 0.595 2.23 ;
        RECT 0.93 2.205 1.09 2.23 ;
        RECT 2.97 2.205 3.13 2.23 ;
        RECT 5.01 2.205 5.17 2.23 ;
        RECT 7.05 2.205 7.21 2.23 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.015 0.6 9.315 3.15 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 9.55 2.89 9.71 3.56 ;
        RECT 0.18 3.02 0.34 3.56 ;
        RECT 1.2 3.02 1.36 3.56 ;
        RECT 2.22 3.02 2.38 3.56 ;
        RECT 3.24 3.02 3.4 3.56 ;
        RECT 4.26 3.02 4.42 3.56 ;
        RECT 5.28 3.02 5.44 3.56 ;
        RECT 6.3 3.02 6.46 3.56 ;
        RECT 7.32 3.02 7.48 3.56 ;
        RECT 8.53 3.02 8.69 3.56 ;
        RECT 0 3.56 10.08 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 1.2 0.22 1.36 0.76 ;
        RECT 3.24 0.22 3.4 0.76 ;
        RECT 5.28 0.22 5.44 0.76 ;
        RECT 7.32 0.22 7.48 0.76 ;
        RECT 8.53 0.22 8.69 0.76 ;
        RECT 9.55 0.22 9.71 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.71 0.56 1.87 1.6 ;
      RECT 3.75 0.56 3.91 1.6 ;
      RECT 5.79 0.56 5.95 1.6 ;
      RECT 0.18 0.6 0.34 1.18 ;
      RECT 2.22 0.6 2.38 1.18 ;
      RECT 4.26 0.6 4.42 1.18 ;
      RECT 6.3 0.6 6.46 1.18 ;
      RECT 1.37 1.13 1.53 1.39 ;
      RECT 3.41 1.13 3.57 1.39 ;
      RECT 5.45 1.13 5.61 1.39 ;
      RECT 8.675 1.13 8.835 1.39 ;
      RECT 0.18 1.18 1.37 1.34 ;
      RECT 2.22 1.18 3.41 1.34 ;
      RECT 4.26 1.18 5.45 1.34 ;
      RECT 6.3 1.18 8.675 1.34 ;
      RECT 2.475 1.55 2.635 1.81 ;
      RECT 4.515 1.55 4.675 1.81 ;
      RECT 6.555 1.55 6.715 1.81 ;
      RECT 1.71 1.6 2.475 1.76 ;
      RECT 3.75 1.6 4.515 1.76 ;
      RECT 5.79 1.6 6.555 1.76 ;
      RECT 1.37 2.385 1.53 2.645 ;
      RECT 2.39 2.385 2.55 2.645 ;
      RECT 3.41 2.385 3.57 2.645 ;
      RECT 4.43 2.385 4.59 2.645 ;
      RECT 5.45 2.385 5.61 2.645 ;
      RECT 6.47 2.385 6.63 2.645 ;
      RECT 8.675 2.385 8.835 2.645 ;
      RECT 0.69 2.435 1.37 2.595 ;
      RECT 1.71 2.435 2.39 2.595 ;
      RECT 2.73 2.435 3.41 2.595 ;
      RECT 3.75 2.435 4.43 2.595 ;
      RECT 4.77 2.435 5.45 2.595 ;
      RECT 5.79 2.435 6.47 2.595 ;
      RECT 6.81 2.435 8.675 2.595 ;
      RECT 0.69 2.595 0.85 3.18 ;
      RECT 1.71 2.595 1.87 3.15 ;
      RECT 2.73 2.595 2.89 3.18 ;
      RECT 3.75 2.595 3.91 3.15 ;
      RECT 4.77 2.595 4.93 3.18 ;
      RECT 5.79 2.595 5.95 3.15 ;
      RECT 6.81 2.595 6.97 3.18 ;
      RECT 7.83 2.595 7.99 3.225 ;
  END
END sbd_mdelay4_1

END LIBRARY
