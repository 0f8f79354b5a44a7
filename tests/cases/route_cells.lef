VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO embias_ringend
  CLASS ENDCAP PRE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SITE EmbiasSite ;
END embias_ringend

MACRO embias_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SITE EmbiasSite ;
END embias_fill_1

MACRO embias_c2keeper_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SITE EmbiasSite ;
END embias_c2keeper_1

END LIBRARY
