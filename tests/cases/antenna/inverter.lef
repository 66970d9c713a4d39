# ------------------------------------------------------------------------------
# inverter.lef : abstract written for the antenna tests
# ------------------------------------------------------------------------------

VERSION 5.7 ;

MACRO inv2
  PIN A
    DIRECTION INPUT ;
    ANTENNAGATEAREA 0.400000 ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
    ANTENNADIFFAREA 0.450000 ;
  END Y
END inv2

END LIBRARY
