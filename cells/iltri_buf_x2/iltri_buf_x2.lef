# Iltri cell library LEF, generated from the layout by python3 -m iltri.lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iltri_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN iltri_buf_x2 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IltriSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 2.39 0.855 2.44 ;
        RECT 0.695 2.44 1.345 2.6 ;
        RECT 0.695 2.6 0.855 2.65 ;
        RECT 1.055 2.415 1.345 2.44 ;
        RECT 1.055 2.6 1.345 2.625 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.375 1.55 1.535 1.995 ;
        RECT 1.375 1.995 2.045 2.205 ;
        RECT 1.375 3.28 2.045 3.44 ;
        RECT 1.375 3.44 1.535 3.9 ;
        RECT 1.885 2.205 2.045 3.28 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.89 2.4 5.19 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 2.4 0.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.355 1.55 0.515 2.86 ;
      RECT 0.355 2.86 1.585 3.02 ;
      RECT 0.355 3.02 0.515 3.9 ;
      RECT 0.865 0.15 1.025 1.81 ;
      RECT 0.865 3.64 1.025 4.89 ;
      RECT 1.885 0.15 2.045 1.81 ;
      RECT 1.885 3.64 2.045 4.89 ;
  END
END iltri_buf_x2

END LIBRARY
