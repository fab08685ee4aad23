VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

SITE IOSite
  CLASS PAD ;
  SIZE 1 BY 180 ;
END IOSite

MACRO pad_in
  CLASS PAD INPUT ;
  ORIGIN 0 0 ;
  SIZE 80 BY 180 ;
  SITE IOSite ;
  PIN PAD
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 80 80 ;
    END
  END PAD
END pad_in

MACRO ring_block
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 20 BY 20 ;
  SITE CoreSite ;
END ring_block

END LIBRARY
