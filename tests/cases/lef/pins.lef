VERSION 5.7 ;
MACRO probe_1
  CLASS CORE ;
  FOREIGN probe_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN EXACT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.143000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.325 0.825 2.035 ;
    END
  END EXACT
  PIN SHORT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.143000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.330 0.825 2.035 ;
    END
  END SHORT
  PIN FLAT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.143000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.365 1.345 1.575 ;
    END
  END FLAT
  PIN TOP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.374000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 2.585 1.305 3.295 ;
    END
  END TOP
  PIN HIGH
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.374000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 2.165 1.305 2.875 ;
    END
  END HIGH
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
END probe_1
END LIBRARY
