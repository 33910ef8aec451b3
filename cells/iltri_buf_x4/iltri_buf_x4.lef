# Iltri cell library LEF, generated from the layout by python3 -m iltri.lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iltri_buf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN iltri_buf_x4 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IltriSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.665 2.39 0.825 2.44 ;
        RECT 0.665 2.44 1.345 2.6 ;
        RECT 0.665 2.6 0.825 2.65 ;
        RECT 1.055 2.415 1.345 2.44 ;
        RECT 1.055 2.6 1.345 2.625 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4136 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.345 1.55 1.505 1.995 ;
        RECT 1.345 1.995 3.035 2.205 ;
        RECT 1.345 3.28 3.035 3.44 ;
        RECT 1.345 3.44 1.505 3.9 ;
        RECT 2.365 1.55 2.525 1.995 ;
        RECT 2.365 3.44 2.525 3.9 ;
        RECT 2.875 2.205 3.035 3.28 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.89 3.36 5.19 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 3.36 0.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.325 1.55 0.485 2.86 ;
      RECT 0.325 2.86 1.555 3.02 ;
      RECT 0.325 3.02 0.485 3.9 ;
      RECT 0.835 0.15 0.995 1.81 ;
      RECT 0.835 3.64 0.995 4.89 ;
      RECT 1.855 0.15 2.015 1.81 ;
      RECT 1.855 3.64 2.015 4.89 ;
      RECT 2.875 0.15 3.035 1.81 ;
      RECT 2.875 3.64 3.035 4.89 ;
  END
END iltri_buf_x4

END LIBRARY
