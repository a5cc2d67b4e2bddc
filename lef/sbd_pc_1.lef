VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sbd_pc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sbd_pc_1 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN REQ
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.505 2.245 ;
    END
  END REQ
  PIN ACK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.535 1.065 2.245 ;
    END
  END ACK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 1.115 4.905 1.825 ;
    END
  END RN
  PIN PC
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.64 0.535 6.8 1.115 ;
        RECT 6.615 1.115 6.825 2.245 ;
        RECT 6.64 2.245 6.8 3.15 ;
    END
  END PC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.755 2.58 1.915 3.56 ;
        RECT 1.245 2.68 1.405 3.56 ;
        RECT 4.145 2.68 4.305 3.56 ;
        RECT 5.595 2.89 5.755 3.56 ;
        RECT 7.37 2.89 7.53 3.56 ;
        RECT 0 3.56 8.16 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 1.245 0.22 1.405 0.82 ;
        RECT 2.685 0.22 2.845 0.86 ;
        RECT 5.595 0.22 5.755 0.795 ;
        RECT 7.37 0.22 7.53 0.795 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.56 0.34 1.115 ;
      RECT 1.755 0.6 1.915 1.18 ;
      RECT 3.415 0.6 3.575 1.34 ;
      RECT 5.085 0.6 5.245 1.18 ;
      RECT 0.155 1.115 0.365 1.405 ;
      RECT 3.755 1.115 3.965 1.545 ;
      RECT 5.96 1.13 6.12 1.39 ;
      RECT 1.755 1.18 3.415 1.34 ;
      RECT 5.085 1.18 5.96 1.34 ;
      RECT 5.085 1.34 5.245 3.28 ;
      RECT 0.18 1.405 0.34 3.28 ;
      RECT 3.025 1.815 3.235 2.245 ;
      RECT 3.415 2.02 5.085 2.18 ;
      RECT 3.415 2.18 3.575 3.28 ;
    LAYER Metal2 ;
      RECT 0.115 1.16 4.005 1.36 ;
      RECT 2.985 2 6.865 2.2 ;
    LAYER Via1 ;
      RECT 0.165 1.165 0.355 1.355 ;
      RECT 3.765 1.165 3.955 1.355 ;
      RECT 3.035 2.005 3.225 2.195 ;
      RECT 6.625 2.005 6.815 2.195 ;
  END
END sbd_pc_1

END LIBRARY
