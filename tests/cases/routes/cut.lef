# ------------------------------------------------------------------------------
# cut.lef : a macro cut off before its END
# ------------------------------------------------------------------------------

VERSION 5.7 ;
MACRO kit__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
