VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN ugm_latch_array ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
VIAS 1 ;
    - via2_3_pair + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 2  ;
END VIAS
NONDEFAULTRULES 2 ;
    - clock_3w
      + LAYER Metal2 WIDTH 600 SPACING 420
      + LAYER Metal3 WIDTH 600 SPACING 420
    ;
    - vvss_2w2s
      + LAYER Metal1 WIDTH 160
      + LAYER Metal2 WIDTH 400 SPACING 420
      + LAYER Metal3 WIDTH 400 SPACING 420
    ;
END NONDEFAULTRULES
COMPONENTS 3 ;
    - footer_0 ugm_tmfooter_hv_1 + FIXED ( 0 0 ) N ;
    - bit_w0_b0 ugm_latbit_1 + PLACED ( 0 3780 ) N ;
    - bit_w1_b0 ugm_latbit_1 + PLACED ( 0 7560 ) N ;
END COMPONENTS
NETS 2 ;
    - SLEEP ( PIN SLEEP ) ( footer_0 SLEEP ) + USE SIGNAL
      + ROUTED Metal2 ( 500 500 ) ( * 2500 ) Via2_DC
      NEW Metal3 TAPERRULE clock_3w ( 500 2500 ) ( 1500 * ) ;
    - vvss_0 ( footer_0 VVSS ) ( bit_w0_b0 VVSS ) ( bit_w1_b0 VVSS ) + USE SIGNAL + NONDEFAULTRULE vvss_2w2s
      + ROUTED Metal2 ( 1000 1000 ) ( * 11000 200 ) Via2_YX ( 6000 * 200 )
      NEW Metal3 ( 6000 11000 ) ( * 14000 ) Via7_XX ;
END NETS
END DESIGN
