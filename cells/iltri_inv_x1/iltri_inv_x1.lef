# Iltri cell library LEF, generated from the layout by python3 -m iltri.lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iltri_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN iltri_inv_x1 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IltriSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 2.375 0.345 2.44 ;
        RECT 0.135 2.44 0.72 2.6 ;
        RECT 0.135 2.6 0.345 2.665 ;
        RECT 0.56 2.39 0.72 2.44 ;
        RECT 0.56 2.6 0.72 2.65 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.9 1.55 1.06 1.995 ;
        RECT 0.9 1.995 1.345 2.205 ;
        RECT 0.9 2.205 1.06 3.9 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.89 1.44 5.19 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 1.44 0.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.39 0.15 0.55 1.81 ;
      RECT 0.39 3.64 0.55 4.89 ;
  END
END iltri_inv_x1

END LIBRARY
