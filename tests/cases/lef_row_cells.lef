VERSION 5.7 ;

PROPERTYDEFINITIONS
  MACRO DesignType STRING ;
END PROPERTYDEFINITIONS

SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

SITE DoubleSite
  CLASS CORE ;
  SIZE 0.48 BY 7.56 ;
END DoubleSite

MACRO cell_inv_1
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 1.2 0.4 1.8 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0.5 1.2 0.7 1.8 ;
  END
  PROPERTY DesignType "deviceLevel ; quoted" ;
END cell_inv_1

MACRO cell_fill_1
  CLASS CORE SPACER ;
  SIZE 0.48 BY 3.78 ;
  SITE CoreSite ;
END cell_fill_1

MACRO cell_antenna
  CLASS CORE ANTENNACELL ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
END cell_antenna

MACRO cell_dff_tall
  CLASS CORE ;
  SIZE 4.8 BY 7.56 ;
  SITE DoubleSite ;
END cell_dff_tall

MACRO cell_endcap
  CLASS ENDCAP PRE ;
  SIZE 0.48 BY 3.78 ;
  SITE CoreSite ;
END cell_endcap

END LIBRARY
