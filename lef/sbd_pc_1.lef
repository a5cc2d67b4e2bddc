VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sbd_pc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sbd_pc_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN REQ
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.115 2.505 1.825 ;
    END
  END REQ
  PIN ACK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.115 1.065 1.825 ;
    END
  END ACK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.115 2.025 1.825 ;
    END
  END RN
  PIN PC
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 0.55 4.515 3.21 ;
        RECT 3.025 1.18 4.215 1.34 ;
        RECT 3.025 1.34 3.185 1.81 ;
    END
  END PC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.73 2.68 3.89 3.56 ;
        RECT 1.025 3.02 1.185 3.56 ;
        RECT 2.175 3.02 2.335 3.56 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 1.025 0.22 1.185 0.76 ;
        RECT 3.73 0.22 3.89 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.175 0.5 2.335 0.55 ;
      RECT 3.195 0.5 3.355 0.76 ;
      RECT 0.515 0.55 0.675 2.08 ;
      RECT 2.175 0.55 3.195 0.71 ;
      RECT 2.175 0.71 2.335 0.76 ;
      RECT 2.685 0.94 2.845 2.02 ;
      RECT 3.875 1.55 4.035 1.81 ;
      RECT 3.73 1.6 3.875 1.81 ;
      RECT 3.73 1.81 3.89 2.18 ;
      RECT 1.665 2.02 3.73 2.18 ;
      RECT 1.195 2.03 1.355 2.29 ;
      RECT 0.515 2.08 1.195 2.24 ;
      RECT 1.665 2.18 1.825 3.13 ;
      RECT 3.195 2.18 3.355 3.28 ;
      RECT 0.515 2.24 0.675 3.23 ;
  END
END sbd_pc_1

END LIBRARY
