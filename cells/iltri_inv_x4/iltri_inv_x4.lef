# Iltri cell library LEF, generated from the layout by python3 -m iltri.lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iltri_inv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN iltri_inv_x4 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IltriSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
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
    ANTENNADIFFAREA 1.4136 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 1.55 1.01 1.995 ;
        RECT 0.85 1.995 2.54 2.205 ;
        RECT 0.85 3.28 2.54 3.44 ;
        RECT 0.85 3.44 1.01 3.9 ;
        RECT 1.87 1.55 2.03 1.995 ;
        RECT 1.87 3.44 2.03 3.9 ;
        RECT 2.38 2.205 2.54 3.28 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.89 2.88 5.19 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 2.88 0.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.34 0.15 0.5 1.81 ;
      RECT 0.34 3.64 0.5 4.89 ;
      RECT 1.36 0.15 1.52 1.81 ;
      RECT 1.36 3.64 1.52 4.89 ;
      RECT 2.38 0.15 2.54 1.81 ;
      RECT 2.38 3.64 2.54 4.89 ;
  END
END iltri_inv_x4

END LIBRARY
