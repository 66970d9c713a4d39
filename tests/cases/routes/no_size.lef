# ------------------------------------------------------------------------------
# no_size.lef : a macro without a SIZE line
# ------------------------------------------------------------------------------

VERSION 5.7 ;
MACRO kit__inv_1
  CLASS CORE ;
  SITE unithd ;
END kit__inv_1
END LIBRARY
