VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO probe_gate
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 0.48 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.01 LAYER Metal1 ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 0.14 0.34 0.34 ;
    END
  END A
END probe_gate

END LIBRARY
