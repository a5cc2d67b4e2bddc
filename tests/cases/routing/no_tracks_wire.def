# A test input composed for tests/test_routing.py, not flow output.
VERSION 5.8 ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
TRACKS X 480 DO 10 STEP 480 LAYER Metal2 ;
TRACKS Y 420 DO 10 STEP 420 LAYER Metal3 ;
NETS 1 ;
    - a + USE SIGNAL
      + ROUTED Metal2 ( 960 840 ) ( * 1260 )
      NEW Metal4 ( 960 1260 ) ( * 2100 ) ;
END NETS
END DESIGN
