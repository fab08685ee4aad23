VERSION 5.8 ;
MACRO decap_4
  CLASS CORE SPACER ;
  SIZE 1.92 BY 3.78 ;
END decap_4
MACRO decap_40
  CLASS CORE SPACER ;
  SIZE 19.2 BY 3.78 ;
END decap_40
MACRO decap_8
  CLASS CORE SPACER ;
  SIZE wide BY 3.78 ;
END decap_8
END LIBRARY
