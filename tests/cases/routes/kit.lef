# ------------------------------------------------------------------------------
# kit.lef : four kit macros, one of no whole site count
# ------------------------------------------------------------------------------

VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO kit__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
  END A
END kit__inv_1
MACRO kit__xnor2_1
  CLASS CORE ;
  SIZE 3.220 BY 2.720 ;
  SITE unithd ;
END kit__xnor2_1
MACRO kit__nor2b_1
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
  SITE unithd ;
END kit__nor2b_1
MACRO kit__odd_1
  CLASS CORE ;
  SIZE 1.000 BY 2.720 ;
  SITE unithd ;
END kit__odd_1
END LIBRARY
