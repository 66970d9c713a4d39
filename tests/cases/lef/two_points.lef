# ------------------------------------------------------------------------------
# two_points.lef : made-up cell abstract whose pin A holds two access points
# ------------------------------------------------------------------------------

# Two sites wide. A runs along the met1 track at 1.19 um over both site
# centres (0.23 and 0.69 um), Y is a stub over one crossing only.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO made_up_1
  CLASS CORE ;
  FOREIGN made_up_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE co12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.100000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.775 1.275 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.100000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.465 0.775 2.635 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  OBS
      LAYER met1 ;
        RECT 0.805 3.000 0.900 3.100 ;
  END
END made_up_1

END LIBRARY
