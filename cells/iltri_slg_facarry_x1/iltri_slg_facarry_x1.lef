# Iltri cell library LEF, generated from the layout by python3 -m iltri.lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iltri_slg_facarry_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN iltri_slg_facarry_x1 0 0 ;
  SIZE 9.6 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IltriSite ;
  PIN AT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.77 2.86 4.28 3.02 ;
        RECT 3.935 2.835 4.225 2.86 ;
        RECT 3.935 3.02 4.225 3.045 ;
    END
  END AT
  PIN AF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.355 2.86 5.93 3.02 ;
        RECT 5.375 2.835 5.665 2.86 ;
        RECT 5.375 3.02 5.665 3.045 ;
    END
  END AF
  PIN BT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.63 0.775 2.89 0.935 ;
        RECT 2.68 0.935 2.84 1.13 ;
        RECT 2.68 1.13 6.16 1.17 ;
        RECT 2.68 1.17 6.21 1.29 ;
        RECT 3.925 0.76 4.235 1.13 ;
        RECT 3.935 0.735 4.225 0.76 ;
        RECT 5.95 1.29 6.21 1.33 ;
    END
  END BT
  PIN BF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.22 0.775 5.82 0.935 ;
        RECT 5.375 0.735 5.665 0.775 ;
        RECT 5.375 0.935 5.665 0.945 ;
    END
  END BF
  PIN CT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2886 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.25 2.79 3.41 3.28 ;
        RECT 3.25 3.28 6.34 3.44 ;
        RECT 4.415 3.255 4.705 3.28 ;
        RECT 4.415 3.44 4.705 3.465 ;
        RECT 6.18 2.87 6.34 3.28 ;
    END
  END CT
  PIN CF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2886 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.92 2.39 2.08 2.44 ;
        RECT 1.92 2.44 7.52 2.6 ;
        RECT 1.92 2.6 2.08 2.65 ;
        RECT 5.855 2.415 6.145 2.44 ;
        RECT 5.855 2.6 6.145 2.625 ;
        RECT 6.425 2.39 6.585 2.44 ;
        RECT 6.425 2.6 6.585 2.65 ;
        RECT 7.36 2.39 7.52 2.44 ;
        RECT 7.36 2.6 7.52 2.65 ;
    END
  END CF
  PIN PC
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2704 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 4.095 1.825 4.305 ;
        RECT 1.55 4.545 1.81 4.705 ;
        RECT 1.6 4.305 1.76 4.545 ;
    END
  END PC
  PIN EV
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.46 2.86 5.145 3.02 ;
        RECT 4.935 2.795 5.145 2.86 ;
        RECT 4.935 3.02 5.145 3.085 ;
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
        RECT 0.19 2.245 0.35 4.04 ;
    END
  END QT
  PIN QF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.04 0.34 9.3 0.5 ;
        RECT 9.09 0.5 9.25 1.955 ;
        RECT 9.09 1.955 9.465 2.245 ;
        RECT 9.09 2.245 9.25 4.04 ;
    END
  END QF
  PIN XT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9284 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 2.81 0.69 2.86 ;
        RECT 0.53 2.86 2.86 3.02 ;
        RECT 0.53 3.02 0.69 3.07 ;
        RECT 1.055 2.835 1.345 2.86 ;
        RECT 1.055 3.02 1.37 3.045 ;
        RECT 1.21 3.045 1.37 3.63 ;
        RECT 1.55 1.93 1.71 1.98 ;
        RECT 1.55 1.98 2.76 2.14 ;
        RECT 1.55 2.14 1.71 2.86 ;
        RECT 2.6 1.93 2.76 1.98 ;
        RECT 2.6 2.14 2.76 2.19 ;
        RECT 2.7 3.02 2.86 3.81 ;
        RECT 2.7 3.81 7.045 3.97 ;
    END
  END XT
  PIN XF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9284 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.395 4.15 8.23 4.31 ;
        RECT 6.58 2.86 8.91 3.02 ;
        RECT 6.58 3.02 6.74 3.63 ;
        RECT 6.68 1.93 6.84 1.98 ;
        RECT 6.68 1.98 7.89 2.14 ;
        RECT 6.68 2.14 6.84 2.19 ;
        RECT 7.62 2.825 8.23 2.86 ;
        RECT 7.62 3.02 8.23 3.055 ;
        RECT 7.73 1.93 7.89 1.98 ;
        RECT 7.73 2.14 7.89 2.825 ;
        RECT 8.07 3.055 8.23 4.15 ;
        RECT 8.75 2.81 8.91 2.86 ;
        RECT 8.75 3.02 8.91 3.07 ;
    END
  END XF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.89 9.6 5.19 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 9.6 0.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 0.15 0.86 1.75 ;
      RECT 0.7 3.37 0.86 4.89 ;
      RECT 1.77 0.52 2.315 0.68 ;
      RECT 1.77 3.42 2.415 3.58 ;
      RECT 2.025 0.495 2.315 0.52 ;
      RECT 2.025 0.68 2.315 0.705 ;
      RECT 2.125 3.395 2.415 3.42 ;
      RECT 2.125 3.58 2.415 3.605 ;
      RECT 2.125 4.685 2.415 4.89 ;
      RECT 2.19 3.37 2.35 3.395 ;
      RECT 2.19 3.605 2.35 3.63 ;
      RECT 3.045 1.955 3.335 2.165 ;
      RECT 3.11 1.67 3.27 1.955 ;
      RECT 3.11 2.165 3.27 2.19 ;
      RECT 3.555 1.515 3.845 1.725 ;
      RECT 3.62 1.49 3.78 1.515 ;
      RECT 3.62 1.725 3.78 1.93 ;
      RECT 4.13 1.93 4.29 1.98 ;
      RECT 4.13 1.98 5.31 2.14 ;
      RECT 4.13 2.14 4.29 2.19 ;
      RECT 4.42 1.54 4.865 1.7 ;
      RECT 4.575 0.15 4.865 0.315 ;
      RECT 4.575 1.515 4.865 1.54 ;
      RECT 4.575 1.7 4.865 1.725 ;
      RECT 4.64 1.49 4.8 1.515 ;
      RECT 4.64 1.725 4.8 1.75 ;
      RECT 5.15 1.93 5.31 1.98 ;
      RECT 5.15 2.14 5.31 2.19 ;
      RECT 5.595 1.515 5.885 1.725 ;
      RECT 5.66 1.49 5.82 1.515 ;
      RECT 5.66 1.725 5.82 1.93 ;
      RECT 6.105 1.955 6.395 2.165 ;
      RECT 6.17 1.67 6.33 1.955 ;
      RECT 6.17 2.165 6.33 2.19 ;
      RECT 7.025 3.395 7.315 3.42 ;
      RECT 7.025 3.42 7.64 3.58 ;
      RECT 7.025 3.58 7.315 3.605 ;
      RECT 7.025 4.685 7.315 4.89 ;
      RECT 7.09 3.37 7.25 3.395 ;
      RECT 7.09 3.605 7.25 3.63 ;
      RECT 7.125 0.495 7.415 0.52 ;
      RECT 7.125 0.52 7.67 0.68 ;
      RECT 7.125 0.68 7.415 0.705 ;
      RECT 8.58 0.15 8.74 1.75 ;
      RECT 8.58 3.37 8.74 4.89 ;
    LAYER Metal2 ;
      RECT 2.025 0.5 2.315 0.7 ;
      RECT 2.07 0.7 2.27 1.52 ;
      RECT 2.07 1.52 3.845 1.72 ;
      RECT 2.125 3.4 2.415 3.6 ;
      RECT 2.125 4.69 2.415 4.89 ;
      RECT 2.17 3.6 2.37 4.69 ;
      RECT 3.045 1.96 6.395 2.16 ;
      RECT 4.575 0.11 4.865 0.31 ;
      RECT 4.575 1.52 4.865 1.72 ;
      RECT 4.62 0.31 4.82 1.52 ;
      RECT 5.595 1.52 7.37 1.72 ;
      RECT 7.025 3.4 7.315 3.6 ;
      RECT 7.025 4.69 7.315 4.89 ;
      RECT 7.07 3.6 7.27 4.69 ;
      RECT 7.125 0.5 7.415 0.7 ;
      RECT 7.17 0.7 7.37 1.52 ;
  END
END iltri_slg_facarry_x1

END LIBRARY
