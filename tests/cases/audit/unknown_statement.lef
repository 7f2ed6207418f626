VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
CELLGRID 0.460 2.720 ;
MACRO cell
  CLASS CORE ;
  FOREIGN cell ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END cell
END LIBRARY
