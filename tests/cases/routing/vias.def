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
VIAS 1 ;
    - via2_case + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 2  ;
END VIAS
SPECIALNETS 1 ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal1 0 + SHAPE STRIPE ( 961 841 ) Via1_YY ;
END SPECIALNETS
NETS 9 ;
    - on + USE SIGNAL
      + ROUTED Metal1 ( 960 840 ) Via1_YY ;
    - off_x + USE SIGNAL
      + ROUTED Metal1 ( 961 840 ) Via1_YY ;
    - off_y
      + ROUTED Metal2 ( 1440 1261 ) Via2_YX ;
    - last + USE SIGNAL
      + ROUTED Metal1 ( 4800 4200 ) Via1_YY ;
    - past + USE SIGNAL
      + ROUTED Metal1 ( 5280 4200 ) Via1_YY ;
    - generated + USE SIGNAL
      + ROUTED Metal2 ( 1920 1680 ) via2_case ;
    - stack + USE SIGNAL
      + ROUTED Metal1 ( 2880 2520 ) Via1_YY Via2_YX ;
    - down + USE SIGNAL
      + ROUTED Metal3 ( 2400 2100 ) Via2_YX ;
    - VDD + USE POWER
      + ROUTED Metal1 ( 961 841 ) Via1_YY ;
END NETS
END DESIGN
