VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN probe ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 2 ;
- under probe_gate + FIXED ( 2000 2000 ) N ;
- over probe_gate + FIXED ( 8000 2000 ) N ;
END COMPONENTS
NETS 2 ;
- short ( under A ) + ROUTED Metal2 ( 2240 2240 ) ( * 11840 ) ;
- long ( over A ) + ROUTED Metal2 ( 8240 2240 ) ( * 12440 ) ;
END NETS
END DESIGN
