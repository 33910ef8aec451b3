# Iltri cell library LEF, generated from the layout by python3 -m iltri.lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iltri_slg_and2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN iltri_slg_and2_x1 0 0 ;
  SIZE 6.72 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IltriSite ;
  PIN AT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.925 0.34 4.115 0.5 ;
        RECT 2.015 0.735 2.305 0.945 ;
        RECT 2.08 0.5 2.24 0.735 ;
    END
  END AT
  PIN AF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.055 0.76 5.245 0.92 ;
        RECT 3.935 0.735 4.225 0.76 ;
        RECT 3.935 0.92 4.225 0.945 ;
    END
  END AF
  PIN BT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.27 2.44 2.98 2.6 ;
        RECT 2.49 2.37 2.75 2.415 ;
        RECT 2.49 2.415 2.785 2.44 ;
        RECT 2.495 2.6 2.785 2.625 ;
    END
  END BT
  PIN BF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.22 2.44 4.93 2.6 ;
        RECT 4.415 2.415 4.705 2.44 ;
        RECT 4.415 2.6 4.705 2.625 ;
        RECT 4.42 2.37 4.68 2.415 ;
    END
  END BF
  PIN PC
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.52 4.12 3.43 4.28 ;
        RECT 2.975 4.095 3.265 4.12 ;
        RECT 2.975 4.28 3.265 4.305 ;
    END
  END PC
  PIN EV
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.04 0.71 1.2 0.735 ;
        RECT 1.04 0.735 1.345 0.76 ;
        RECT 1.04 0.76 1.68 0.92 ;
        RECT 1.04 0.92 1.345 0.945 ;
        RECT 1.04 0.945 1.2 0.97 ;
    END
  END EV
  PIN QT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.955 0.35 2.245 ;
        RECT 0.19 1.55 0.35 1.955 ;
        RECT 0.19 2.245 0.35 3.9 ;
    END
  END QT
  PIN QF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.31 1.55 6.47 1.955 ;
        RECT 6.31 1.955 6.585 2.245 ;
        RECT 6.31 2.245 6.47 3.9 ;
    END
  END QF
  PIN XT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.502 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 2.81 0.69 2.86 ;
        RECT 0.53 2.86 4.14 3.02 ;
        RECT 0.53 3.02 0.69 3.07 ;
        RECT 1.055 2.835 1.345 2.86 ;
        RECT 1.055 3.02 1.345 3.045 ;
        RECT 1.72 1.55 1.88 2.86 ;
        RECT 3.25 3.02 3.41 3.49 ;
    END
  END XT
  PIN XF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0718 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.455 2.37 3.715 2.53 ;
        RECT 3.505 1.55 3.665 2.02 ;
        RECT 3.505 2.02 6.13 2.18 ;
        RECT 3.505 2.18 3.665 2.37 ;
        RECT 4.32 2.86 6.13 3.02 ;
        RECT 4.32 3.02 4.48 3.49 ;
        RECT 5.29 1.55 5.45 1.995 ;
        RECT 5.29 1.995 5.665 2.02 ;
        RECT 5.375 2.18 5.665 2.205 ;
        RECT 5.97 2.18 6.13 2.86 ;
        RECT 5.97 3.02 6.13 3.07 ;
    END
  END XF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.89 6.72 5.19 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 6.72 0.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 0.15 0.86 1.81 ;
      RECT 1.21 1.18 4.63 1.34 ;
      RECT 1.21 1.34 1.37 1.81 ;
      RECT 1.72 3.45 1.88 4.89 ;
      RECT 2.54 1.34 2.7 1.81 ;
      RECT 3.76 3.23 3.92 4.89 ;
      RECT 4.47 1.34 4.63 1.81 ;
      RECT 5.34 3.45 5.5 4.89 ;
      RECT 5.8 0.15 5.96 1.81 ;
  END
END iltri_slg_and2_x1

END LIBRARY
