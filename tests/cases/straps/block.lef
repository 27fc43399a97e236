VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO test_block
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN test_block 0 0 ;
  SIZE 9.6 BY 7.56 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.13 1.455 1.33 6.105 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.6 4 ;
        RECT 0.47 2.45 0.63 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 0 7.34 9.6 7.78 ;
        RECT 0.98 0.22 1.14 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 2.99 1.455 3.19 6.105 ;
    LAYER Metal3 ;
      RECT 1.55 5 8.57 7 ;
  END
END test_block

END LIBRARY
