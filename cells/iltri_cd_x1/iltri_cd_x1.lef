# Iltri cell library LEF, generated from the layout by python3 -m iltri.lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iltri_cd_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN iltri_cd_x1 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IltriSite ;
  PIN XT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1508 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.22 2.81 1.38 2.86 ;
        RECT 1.22 2.86 1.785 3.02 ;
        RECT 1.22 3.02 1.38 3.07 ;
        RECT 1.575 2.795 1.785 2.86 ;
        RECT 1.575 3.02 1.785 3.085 ;
    END
  END XT
  PIN XF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1508 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 2.375 0.345 2.44 ;
        RECT 0.135 2.44 0.7 2.6 ;
        RECT 0.135 2.6 0.345 2.665 ;
        RECT 0.54 2.39 0.7 2.44 ;
        RECT 0.54 2.6 0.7 2.65 ;
    END
  END XF
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.424 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.995 1.55 2.205 ;
        RECT 0.88 2.205 1.04 3.71 ;
        RECT 1.39 1.55 1.55 1.995 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.89 1.92 5.19 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 1.92 0.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.37 0.15 0.53 1.81 ;
      RECT 0.37 3.45 0.53 4.89 ;
      RECT 1.39 3.45 1.55 4.89 ;
  END
END iltri_cd_x1

END LIBRARY
