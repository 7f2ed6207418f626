VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cell
  CLASS CORE ;
  FOREIGN cell ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
        RECT 1.065 0.700 1.235 1.300 ;
    END
  END A
END cell
END LIBRARY
