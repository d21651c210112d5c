VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE arq_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END arq_site

MACRO pa_two_pins
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pa_two_pins 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE arq_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.117 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 2.02 1.34 2.18 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 3.28 1.34 3.44 ;
      LAYER Metal2 ;
        RECT 1.1 2.9 1.3 3.9 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.44 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 1.105 3.265 1.295 3.455 ;
    LAYER Metal2 ;
      RECT 0.57 1.2 0.77 1.85 ;
  END
  PROPERTY CatenaDesignType "deviceLevel" ;
END pa_two_pins

END LIBRARY
