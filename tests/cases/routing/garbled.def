# A test input composed for tests/test_routing.py, not flow output.
VERSION 5.8 ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
TRACKS X 480 DO 10 STEP 480 LAYER Metal2 ;
TRACKS Y 420 DO 10 STEP 420 LAYER Metal3 ;
NETS 1 ;
    - a + USE SIGNAL
      + ROUTED Metal2 ( 480 420 ) ( * 1620 )
      NEW Metal3 ( 480 1620 ) ( 38q0 * ) ;
END NETS
END DESIGN
