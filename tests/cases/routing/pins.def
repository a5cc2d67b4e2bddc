# A test input composed for tests/test_routing.py, not flow output.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5760 4620 ) ;
TRACKS X 480 DO 10 STEP 480 LAYER Metal1 ;
TRACKS Y 420 DO 10 STEP 420 LAYER Metal1 ;
TRACKS X 480 DO 10 STEP 480 LAYER Metal2 ;
TRACKS Y 420 DO 10 STEP 420 LAYER Metal2 ;
TRACKS X 480 DO 10 STEP 480 LAYER Metal3 ;
TRACKS Y 420 DO 10 STEP 420 LAYER Metal3 ;
COMPONENTS 2 ;
    - u1 case_cell + PLACED ( 960 420 ) FS ;
    - u2 case_cell + SOURCE DIST + PLACED ( 3840 420 ) N ;
END COMPONENTS
PINS 1 ;
    - p + NET z + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( 0 -100 ) ( 720 100 )
        + PLACED ( 4800 1680 ) E ;
END PINS
NETS 3 ;
    - a ( u1 A ) + USE SIGNAL
      + ROUTED Metal1 ( 1440 2520 ) Via1_YY ;
    - a2 ( u2 A ) + USE SIGNAL
      + ROUTED Metal1 ( 4800 2100 ) Via1_YY ;
    - z ( PIN p ) ( u1 Z ) + USE SIGNAL
      + ROUTED Metal1 ( 2401 1680 ) Via1_YY
      NEW Metal2 ( 2401 1680 ) ( 4800 * )
      NEW Metal2 ( 4800 1680 ) ( * 1260 ) Via2_YX ;
END NETS
END DESIGN
