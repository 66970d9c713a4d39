# ------------------------------------------------------------------------------
# garbled_size.lef : a macro whose SIZE line lacks its height
# ------------------------------------------------------------------------------

VERSION 5.7 ;
MACRO kit__inv_1
  CLASS CORE ;
  SIZE 1.380 BY ;
  SITE unithd ;
END kit__inv_1
END LIBRARY
