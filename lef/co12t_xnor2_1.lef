VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO co12t_xnor2_1
  CLASS CORE ;
  FOREIGN co12t_xnor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 4.080 ;
  SYMMETRY X Y ;
  SITE co12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.340 1.655 2.910 1.825 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.770 2.335 3.340 2.505 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.925 2.675 2.155 2.845 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.680 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.950 3.870 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.205 0.975 2.095 1.145 ;
        RECT 0.635 2.675 1.665 2.845 ;
        RECT 1.200 1.315 2.695 1.485 ;
        RECT 1.630 1.995 3.555 2.165 ;
        RECT 0.205 0.380 0.375 1.145 ;
        RECT 0.205 3.030 0.375 3.700 ;
        RECT 0.635 0.000 0.805 0.710 ;
        RECT 0.635 2.675 0.805 3.700 ;
        RECT 1.065 0.380 1.235 1.145 ;
        RECT 1.065 3.030 1.235 4.080 ;
        RECT 1.495 0.380 1.665 0.710 ;
        RECT 1.495 2.675 1.665 3.700 ;
        RECT 1.925 0.380 2.095 1.145 ;
        RECT 1.925 2.675 2.095 3.700 ;
        RECT 2.445 0.380 2.615 0.710 ;
        RECT 2.445 3.370 2.615 3.700 ;
        RECT 2.875 0.000 3.045 0.710 ;
        RECT 2.875 3.370 3.045 4.080 ;
        RECT 3.305 0.380 3.475 0.710 ;
        RECT 3.305 3.370 3.475 3.700 ;
        RECT 0.000 -0.085 3.680 0.085 ;
        RECT 0.000 3.995 3.680 4.165 ;
      LAYER met1 ;
        RECT 0.145 3.470 2.155 3.700 ;
        RECT 1.435 0.380 1.725 3.700 ;
        RECT 2.385 0.380 2.675 3.700 ;
        RECT 3.245 0.380 3.535 3.700 ;
  END
END co12t_xnor2_1

END LIBRARY
