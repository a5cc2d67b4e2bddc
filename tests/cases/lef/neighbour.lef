VERSION 5.7 ;
MACRO probe
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
  PIN TWO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.535 0.585 2.245 ;
    END
  END TWO
  PIN ONE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.535 1.065 1.825 ;
    END
  END ONE
  PIN SHADED
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.535 1.545 2.245 ;
    END
  END SHADED
  PIN NEIGHBOUR
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.1 2.34 1.0 2.62 ;
    END
  END NEIGHBOUR
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  OBS
    LAYER Via1 ;
      RECT 1.345 1.585 1.535 1.775 ;
  END
END probe
