# Iltri cell library LEF, generated from the layout by python3 -m iltri.lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iltri_inv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN iltri_inv_x2 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IltriSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.835 0.865 2.86 ;
        RECT 0.575 2.86 1.16 3.02 ;
        RECT 0.575 3.02 0.865 3.045 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.55 1.04 1.995 ;
        RECT 0.88 1.995 1.55 2.205 ;
        RECT 0.88 3.28 1.55 3.44 ;
        RECT 0.88 3.44 1.04 3.9 ;
        RECT 1.39 2.205 1.55 3.28 ;
    END
  END Y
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
      RECT 0.37 3.64 0.53 4.89 ;
      RECT 1.39 0.15 1.55 1.81 ;
      RECT 1.39 3.64 1.55 4.89 ;
  END
END iltri_inv_x2

END LIBRARY
