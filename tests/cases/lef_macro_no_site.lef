VERSION 5.7 ;

SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO cell_fill_1
  CLASS CORE SPACER ;
  SIZE 0.48 BY 3.78 ;
END cell_fill_1

END LIBRARY
