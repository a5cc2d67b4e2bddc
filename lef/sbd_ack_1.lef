VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sbd_ack_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sbd_ack_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN LACK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.25 1.83 2.41 2.09 ;
        RECT 2.41 1.995 3.025 2.205 ;
        RECT 2.255 2.09 2.41 2.205 ;
    END
  END LACK
  PIN REQ
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.535 3.465 2.245 ;
        RECT 3.24 1.55 3.255 1.81 ;
    END
  END REQ
  PIN PCDONE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.685 1.55 4.845 1.81 ;
        RECT 4.175 1.575 4.685 1.785 ;
        RECT 4.845 1.575 4.945 1.785 ;
    END
  END PCDONE
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.54 1.97 1.7 2.23 ;
        RECT 1.295 1.995 1.54 2.205 ;
        RECT 1.7 1.995 2.065 2.205 ;
    END
  END RN
  PIN ACK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.86 0.94 1.02 1.38 ;
        RECT 1.295 1.155 1.585 1.38 ;
        RECT 2.645 1.33 2.805 1.59 ;
        RECT 0.86 1.38 2.645 1.54 ;
        RECT 0.86 1.54 1.02 2.46 ;
        RECT 1.295 1.54 1.585 1.785 ;
    END
  END ACK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 2.68 0.34 3.56 ;
        RECT 4.94 2.68 5.1 3.56 ;
        RECT 1.37 3.02 1.53 3.56 ;
        RECT 2.9 3.02 3.06 3.56 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.18 0.22 0.34 1.1 ;
        RECT 2.39 0.22 2.55 0.76 ;
        RECT 4.94 0.22 5.1 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.37 0.5 1.53 0.76 ;
      RECT 2.9 0.5 3.06 0.55 ;
      RECT 3.92 0.5 4.08 0.76 ;
      RECT 0.52 0.55 1.37 0.71 ;
      RECT 2.9 0.55 3.92 0.71 ;
      RECT 0.52 0.71 0.68 2.64 ;
      RECT 2.9 0.71 3.06 0.76 ;
      RECT 1.88 0.94 2.04 0.99 ;
      RECT 3.41 0.94 3.57 1.2 ;
      RECT 4.43 0.94 4.59 1.2 ;
      RECT 1.88 0.99 3.41 1.15 ;
      RECT 3.75 0.99 4.43 1.15 ;
      RECT 1.88 1.15 2.04 1.2 ;
      RECT 3.75 1.15 3.91 2.25 ;
      RECT 4.43 2.2 4.59 2.46 ;
      RECT 3.75 2.25 4.43 2.41 ;
      RECT 1.88 2.58 2.04 2.84 ;
      RECT 3.92 2.61 4.08 2.87 ;
      RECT 0.52 2.64 1.88 2.8 ;
      RECT 2.39 2.66 3.92 2.82 ;
      RECT 2.39 2.82 2.55 3.28 ;
  END
END sbd_ack_1

END LIBRARY
