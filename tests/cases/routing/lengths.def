# A test input composed for tests/test_routing.py, not flow output.
VERSION 5.8 ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5760 4620 ) ;
TRACKS X 480 DO 10 STEP 480 LAYER Metal2 ;
TRACKS Y 420 DO 10 STEP 420 LAYER Metal3 ;
NETS 1 ;
    - a + USE SIGNAL
      + ROUTED Metal2 ( 480 420 0 ) ( * 1620 ) Via2_YX ( 3840 * ) RECT ( -100 -570 100 0 )
      NEW Metal3 ( 3840 1620 ) VIRTUAL ( 4320 1620 ) MASK 1 ( * 2040 )
      NEW Metal2 ( 2400 420 ) ( * 1020 ) ;
END NETS
END DESIGN
