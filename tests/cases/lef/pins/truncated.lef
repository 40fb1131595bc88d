# jms_mux2_1 cut inside the rectangle of A1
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
        RECT 2.535 0.905 2.745 1.6