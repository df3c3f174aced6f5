VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN routed ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 40000 ) ;
COMPONENTS 2 ;
- u1 sg13g2_inv_1 + PLACED ( 4800 3780 ) N ;
- u2 sg13g2_inv_1 + PLACED ( 24000 3780 ) N ;
END COMPONENTS
NETS 2 ;
- a ( u1 Y ) ( u2 A )
  + ROUTED Metal2 ( 1000 1000 ) ( 11000 * ) ( * 6000 )
    NEW Metal3 ( 2000 2000 ) ( 2000 6000 ) ;
- state[0] ( u2 Y )
  + ROUTED Metal2 ( 3000 3000 ) ( 5500 * ) ;
END NETS
END DESIGN
