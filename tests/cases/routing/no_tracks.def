# A test input composed for tests/test_routing.py, not flow output.
VERSION 5.8 ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
TRACKS Y 420 DO 10 STEP 420 LAYER Metal1 ;
TRACKS Y 420 DO 10 STEP 420 LAYER Metal2 ;
NETS 1 ;
    - a + USE SIGNAL
      + ROUTED Metal2 ( 960 840 ) ( * 1260 )
      NEW Metal1 ( 960 840 ) Via1_YY ;
END NETS
END DESIGN
