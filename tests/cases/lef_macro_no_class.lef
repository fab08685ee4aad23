VERSION 5.7 ;

SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO cell_inv_1
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
END cell_inv_1

MACRO cell_buf_1
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      CLASS CORE ;
      LAYER Metal1 ;
        RECT 0.2 1.2 0.4 1.8 ;
    END
  END A
END cell_buf_1

END LIBRARY
