VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cell
  CLASS CORE ;
  FOREIGN cell ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.72O ;
  SITE unithd ;
END cell
END LIBRARY
