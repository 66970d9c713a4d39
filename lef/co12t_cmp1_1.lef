VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO co12t_cmp1_1
  CLASS CORE ;
  FOREIGN co12t_cmp1_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 4.080 ;
  SYMMETRY X Y ;
  SITE co12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.355 1.655 4.735 1.825 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.785 2.335 5.165 2.505 ;
    END
  END B
  PIN GT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.460 0.975 3.490 1.145 ;
    END
  END GT
  PIN EQ
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.940 2.675 2.155 2.845 ;
    END
  END EQ
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.520 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.950 5.710 4.270 ;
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
        RECT 0.220 0.975 2.110 1.145 ;
        RECT 0.650 2.675 1.680 2.845 ;
        RECT 2.890 2.675 3.920 2.845 ;
        RECT 1.215 1.315 4.520 1.485 ;
        RECT 1.645 1.995 5.380 2.165 ;
        RECT 0.220 0.380 0.390 1.145 ;
        RECT 0.220 3.030 0.390 3.700 ;
        RECT 0.650 0.000 0.820 0.710 ;
        RECT 0.650 2.675 0.820 3.700 ;
        RECT 1.080 0.380 1.250 1.145 ;
        RECT 1.080 3.030 1.250 4.080 ;
        RECT 1.510 0.380 1.680 0.710 ;
        RECT 1.510 2.675 1.680 3.700 ;
        RECT 1.940 0.380 2.110 1.145 ;
        RECT 1.940 2.675 2.110 3.700 ;
        RECT 2.460 0.380 2.630 1.145 ;
        RECT 2.460 3.030 2.630 4.080 ;
        RECT 2.890 0.000 3.060 0.710 ;
        RECT 2.890 2.675 3.060 3.700 ;
        RECT 3.320 0.380 3.490 1.145 ;
        RECT 3.320 3.030 3.490 3.700 ;
        RECT 3.750 2.675 3.920 3.700 ;
        RECT 4.270 0.380 4.440 0.710 ;
        RECT 4.270 3.370 4.440 3.700 ;
        RECT 4.700 0.000 4.870 0.710 ;
        RECT 4.700 3.370 4.870 4.080 ;
        RECT 5.130 0.380 5.300 0.710 ;
        RECT 5.130 3.370 5.300 3.700 ;
        RECT 0.000 -0.085 5.520 0.085 ;
        RECT 0.000 3.995 5.520 4.165 ;
      LAYER met1 ;
        RECT 0.160 3.470 2.170 3.700 ;
        RECT 1.450 0.380 1.740 3.700 ;
        RECT 3.260 0.380 3.550 3.700 ;
        RECT 4.210 0.380 4.500 3.700 ;
        RECT 5.070 0.380 5.360 3.700 ;
  END
END co12t_cmp1_1

END LIBRARY
