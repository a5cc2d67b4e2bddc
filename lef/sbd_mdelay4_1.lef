VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sbd_mdelay4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sbd_mdelay4_1 0 0 ;
  SIZE 14.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.535 1.065 2.245 ;
      LAYER Metal2 ;
        RECT 0.815 1.58 10.665 1.78 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.92 0.535 12.08 1.115 ;
        RECT 13.38 0.535 13.54 3.28 ;
        RECT 11.895 1.115 12.105 1.18 ;
        RECT 11.895 1.18 13.38 1.34 ;
        RECT 11.895 1.34 12.105 1.825 ;
        RECT 11.92 1.825 12.08 3.28 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 2.92 0.34 3.56 ;
        RECT 1.975 2.92 2.135 3.56 ;
        RECT 3.215 2.92 3.375 3.56 ;
        RECT 4.675 2.92 4.835 3.56 ;
        RECT 5.915 2.92 6.075 3.56 ;
        RECT 7.375 2.92 7.535 3.56 ;
        RECT 9.345 2.92 9.505 3.56 ;
        RECT 10.805 3.02 10.965 3.56 ;
        RECT 12.65 3.02 12.81 3.56 ;
        RECT 14.11 3.02 14.27 3.56 ;
        RECT 0 3.56 14.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.88 0.22 ;
        RECT 1.975 0.22 2.135 0.82 ;
        RECT 4.675 0.22 4.835 0.82 ;
        RECT 7.375 0.22 7.535 0.82 ;
        RECT 10.075 0.22 10.235 0.86 ;
        RECT 10.805 0.22 10.965 0.795 ;
        RECT 12.65 0.22 12.81 0.795 ;
        RECT 14.11 0.22 14.27 0.795 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.705 0.56 2.865 1.6 ;
      RECT 5.405 0.56 5.565 1.6 ;
      RECT 8.105 0.56 8.265 1.115 ;
      RECT 0.18 0.6 0.34 1.34 ;
      RECT 3.215 0.6 3.375 1.18 ;
      RECT 5.915 0.6 6.075 1.18 ;
      RECT 8.615 0.6 8.775 2.02 ;
      RECT 8.08 1.115 8.29 1.405 ;
      RECT 9.685 1.115 9.895 1.545 ;
      RECT 0.34 1.18 1.245 1.34 ;
      RECT 1.245 1.18 1.405 2.02 ;
      RECT 3.215 1.18 3.945 1.34 ;
      RECT 3.945 1.18 4.105 2.02 ;
      RECT 5.915 1.18 6.645 1.34 ;
      RECT 6.645 1.18 6.805 2.02 ;
      RECT 1.585 1.395 1.795 1.825 ;
      RECT 4.285 1.395 4.495 1.825 ;
      RECT 6.985 1.395 7.195 1.825 ;
      RECT 8.955 1.395 9.165 1.825 ;
      RECT 10.415 1.395 10.625 1.825 ;
      RECT 8.105 1.405 8.265 3.28 ;
      RECT 3.58 1.55 3.74 1.81 ;
      RECT 6.28 1.55 6.44 1.81 ;
      RECT 2.705 1.6 3.58 1.76 ;
      RECT 5.405 1.6 6.28 1.76 ;
      RECT 2.705 1.76 2.865 3.28 ;
      RECT 5.405 1.76 5.565 3.28 ;
      RECT 2.34 1.97 2.5 2.23 ;
      RECT 5.04 1.97 5.2 2.23 ;
      RECT 7.74 1.97 7.9 2.23 ;
      RECT 11.17 1.97 11.33 2.23 ;
      RECT 1.245 2.02 2.34 2.18 ;
      RECT 3.945 2.02 5.04 2.18 ;
      RECT 6.645 2.02 7.74 2.18 ;
      RECT 8.615 2.02 11.17 2.18 ;
      RECT 1.245 2.18 1.405 3.18 ;
      RECT 3.945 2.18 4.105 3.18 ;
      RECT 6.645 2.18 6.805 3.18 ;
      RECT 8.615 2.18 8.775 3.225 ;
      RECT 10.075 2.18 10.235 3.18 ;
    LAYER Metal2 ;
      RECT 8.04 1.16 9.935 1.36 ;
    LAYER Via1 ;
      RECT 8.09 1.165 8.28 1.355 ;
      RECT 9.695 1.165 9.885 1.355 ;
      RECT 0.865 1.585 1.055 1.775 ;
      RECT 1.595 1.585 1.785 1.775 ;
      RECT 4.295 1.585 4.485 1.775 ;
      RECT 6.995 1.585 7.185 1.775 ;
      RECT 8.965 1.585 9.155 1.775 ;
      RECT 10.425 1.585 10.615 1.775 ;
  END
END sbd_mdelay4_1

END LIBRARY
