VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN short_jog ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 3000 3000 ) ;
NETS 1 ;
    - n + USE SIGNAL
      + ROUTED met1 ( 1000 1000 ) ( 1095 * ) ( * 990 ) ( 1125 * 0 ) ;
END NETS
END DESIGN
