# Iltri cell library LEF, generated from the layout by python3 -m iltri.lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iltri_slg_and2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN iltri_slg_and2_x1 0 0 ;
  SIZE 8.16 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IltriSite ;
  PIN AT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.805 0.34 4.995 0.5 ;
        RECT 2.975 0.735 3.265 0.945 ;
        RECT 3.04 0.5 3.2 0.735 ;
    END
  END AT
  PIN AF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 0.76 6.125 0.92 ;
        RECT 4.415 0.735 4.705 0.76 ;
        RECT 4.415 0.92 4.705 0.945 ;
    END
  END AF
  PIN BT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.15 2.44 3.86 2.6 ;
        RECT 3.37 2.37 3.63 2.415 ;
        RECT 3.37 2.415 3.745 2.44 ;
        RECT 3.455 2.6 3.745 2.625 ;
    END
  END BT
  PIN BF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.08 2.44 5.79 2.6 ;
        RECT 5.3 2.37 5.56 2.415 ;
        RECT 5.3 2.415 5.665 2.44 ;
        RECT 5.375 2.6 5.665 2.625 ;
    END
  END BF
  PIN PC
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2704 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.17 4.12 5.03 4.28 ;
        RECT 4.415 4.095 4.705 4.12 ;
        RECT 4.415 4.28 4.705 4.305 ;
    END
  END PC
  PIN EV
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.04 0.71 1.28 0.735 ;
        RECT 1.04 0.735 1.345 0.945 ;
        RECT 1.04 0.945 1.2 0.97 ;
        RECT 1.12 0.34 1.28 0.71 ;
    END
  END EV
  PIN QT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.955 0.35 2.245 ;
        RECT 0.14 0.34 0.4 0.5 ;
        RECT 0.19 0.5 0.35 1.955 ;
        RECT 0.19 2.245 0.35 3.9 ;
    END
  END QT
  PIN QF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.61 0.76 7.87 0.92 ;
        RECT 7.66 0.92 7.82 1.955 ;
        RECT 7.66 1.955 8.025 2.245 ;
        RECT 7.66 2.245 7.82 3.9 ;
    END
  END QF
  PIN XT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6472 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 2.81 0.69 2.86 ;
        RECT 0.53 2.86 4.94 3.02 ;
        RECT 0.53 3.02 0.69 3.07 ;
        RECT 1.055 2.835 1.345 2.86 ;
        RECT 1.055 3.02 1.345 3.045 ;
        RECT 2.23 3.02 2.39 3.49 ;
        RECT 2.57 1.55 2.73 2.86 ;
        RECT 4.64 3.02 4.94 3.07 ;
        RECT 4.64 3.07 4.8 3.49 ;
        RECT 4.78 2.81 4.94 2.86 ;
    END
  END XT
  PIN XF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.217 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.335 2.37 4.595 2.53 ;
        RECT 4.385 1.55 4.545 2.02 ;
        RECT 4.385 2.02 6.41 2.18 ;
        RECT 4.385 2.18 4.545 2.37 ;
        RECT 4.895 1.995 5.185 2.02 ;
        RECT 4.895 2.18 5.185 2.205 ;
        RECT 5.15 2.86 7.48 3.02 ;
        RECT 5.15 3.02 5.31 3.49 ;
        RECT 6.25 1.49 6.41 2.02 ;
        RECT 6.25 2.18 6.41 2.86 ;
        RECT 6.64 3.02 6.8 3.49 ;
        RECT 7.32 2.81 7.48 2.86 ;
        RECT 7.32 3.02 7.48 3.07 ;
    END
  END XF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.89 8.16 5.19 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 8.16 0.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 0.15 0.86 1.81 ;
      RECT 1.21 1.55 1.37 2.02 ;
      RECT 1.21 2.02 2.29 2.18 ;
      RECT 1.21 3.45 1.37 4.89 ;
      RECT 1.72 0.15 1.88 1.75 ;
      RECT 2.13 1.18 5.51 1.34 ;
      RECT 2.13 1.34 2.29 2.02 ;
      RECT 3.42 1.34 3.58 1.81 ;
      RECT 3.67 3.23 3.83 4.89 ;
      RECT 5.35 1.34 5.51 1.81 ;
      RECT 5.66 3.23 5.82 4.89 ;
      RECT 7.15 0.15 7.31 1.75 ;
      RECT 7.15 3.45 7.31 4.89 ;
  END
END iltri_slg_and2_x1

END LIBRARY
