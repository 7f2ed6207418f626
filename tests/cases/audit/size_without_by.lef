VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cell
  CLASS CORE ;
  FOREIGN cell ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 2.720 ;
  SITE unithd ;
END cell
END LIBRARY
