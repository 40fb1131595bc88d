# jms_mux2_1 with the LAYER Metal1 line of its OBS deleted, so its Metal1 rectangles read as GatPoly
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jms_mux2_1
  CLASS CORE ;
  FOREIGN jms_mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.748000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.975 1.325 4.185 2.455 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.286000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 1.325 2.265 2.035 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.286000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.535 0.905 2.745 1.615 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.572000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.325 0.825 2.035 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.450 3.300 0.580 3.480 ;
        RECT 1.170 3.300 1.300 3.480 ;
        RECT 1.990 3.300 2.120 3.480 ;
        RECT 0.690 3.020 0.850 3.560 ;
        RECT 3.380 3.020 3.540 3.560 ;
        RECT 0.870 2.560 3.200 2.720 ;
  END
END jms_mux2_1

END LIBRARY
