VERSION 5.7 ;
MACRO probe
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.1 0.585 2.3 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.1 1.065 2.3 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.5 2.2 0.7 2.5 ;
      RECT 1.065 1.1 1.3 2.3 ;
  END
END probe
