# Iltri cell library LEF, generated from the layout by python3 -m iltri.lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE IltriSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END IltriSite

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

MACRO iltri_stagectl_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN iltri_stagectl_x1 0 0 ;
  SIZE 7.68 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IltriSite ;
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3042 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.27 0.76 1.93 0.92 ;
        RECT 1.535 0.735 1.825 0.76 ;
        RECT 1.535 0.92 1.825 0.945 ;
    END
  END S
  PIN T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3042 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.17 0.76 5.88 0.92 ;
        RECT 5.375 0.735 5.665 0.76 ;
        RECT 5.375 0.92 5.665 0.945 ;
    END
  END T
  PIN PC
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4608 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.785 0.34 2.27 0.5 ;
        RECT 2.11 0.5 2.27 2.44 ;
        RECT 2.11 2.44 2.785 2.6 ;
        RECT 2.495 2.415 2.785 2.44 ;
        RECT 2.495 2.6 2.785 2.625 ;
        RECT 2.62 2.625 2.78 3.63 ;
    END
  END PC
  PIN EV
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 2.415 1.825 2.625 ;
        RECT 1.6 1.41 1.76 2.415 ;
        RECT 1.6 2.625 1.76 3.63 ;
    END
  END EV
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.89 7.68 5.19 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 7.68 0.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.255 0.15 0.545 0.315 ;
      RECT 0.58 1.41 0.74 4.12 ;
      RECT 0.58 4.12 3.34 4.28 ;
      RECT 1.025 1.435 1.315 1.645 ;
      RECT 1.025 3.395 1.315 3.605 ;
      RECT 1.025 4.685 1.315 4.89 ;
      RECT 1.09 1.41 1.25 1.435 ;
      RECT 1.09 1.645 1.25 2.03 ;
      RECT 1.09 2.87 1.25 3.395 ;
      RECT 1.09 3.605 1.25 3.63 ;
      RECT 2.045 3.395 2.335 3.605 ;
      RECT 2.045 4.685 2.335 4.89 ;
      RECT 2.11 2.97 2.27 3.395 ;
      RECT 2.11 3.605 2.27 3.63 ;
      RECT 2.595 1.395 2.805 1.685 ;
      RECT 2.62 1.02 2.78 1.395 ;
      RECT 3.105 3.355 3.315 3.645 ;
      RECT 3.13 0.15 3.29 1.67 ;
      RECT 3.13 2.77 3.29 3.355 ;
      RECT 3.64 1.41 3.8 2.02 ;
      RECT 3.64 2.02 6.91 2.18 ;
      RECT 3.64 2.18 3.8 3.63 ;
      RECT 4.15 0.15 4.31 1.67 ;
      RECT 4.15 2.86 5.33 3.02 ;
      RECT 4.15 3.02 4.31 3.63 ;
      RECT 4.34 2.415 4.63 2.44 ;
      RECT 4.34 2.44 5.03 2.6 ;
      RECT 4.34 2.6 4.63 2.625 ;
      RECT 4.66 3.37 4.82 4.89 ;
      RECT 5.17 1.41 5.33 2.02 ;
      RECT 5.17 3.02 5.33 3.63 ;
      RECT 5.655 1.395 5.865 1.685 ;
      RECT 5.68 1.17 5.84 1.395 ;
      RECT 5.68 1.685 5.84 1.83 ;
      RECT 5.68 3.37 5.84 4.89 ;
      RECT 6.165 3.355 6.375 3.645 ;
      RECT 6.19 2.67 6.35 3.355 ;
      RECT 6.7 0.15 6.86 1.67 ;
      RECT 6.7 3.37 6.86 4.89 ;
      RECT 7.145 2.415 7.435 2.625 ;
      RECT 7.21 1.41 7.37 2.415 ;
      RECT 7.21 2.625 7.37 3.63 ;
    LAYER Metal2 ;
      RECT 0.255 0.11 0.545 0.31 ;
      RECT 0.3 0.31 0.5 1.44 ;
      RECT 0.3 1.44 1.315 1.64 ;
      RECT 1.025 3.4 1.315 3.6 ;
      RECT 1.025 4.69 1.315 4.89 ;
      RECT 1.07 3.6 1.27 4.69 ;
      RECT 2.045 3.4 2.335 3.6 ;
      RECT 2.045 4.69 2.335 4.89 ;
      RECT 2.09 3.6 2.29 4.69 ;
      RECT 2.6 1.395 2.8 1.44 ;
      RECT 2.6 1.44 5.86 1.64 ;
      RECT 2.6 1.64 2.8 1.685 ;
      RECT 3.11 3.355 3.31 3.4 ;
      RECT 3.11 3.4 6.37 3.6 ;
      RECT 3.11 3.6 3.31 3.645 ;
      RECT 4.34 2.42 7.435 2.62 ;
      RECT 5.66 1.395 5.86 1.44 ;
      RECT 5.66 1.64 5.86 1.685 ;
      RECT 6.17 3.355 6.37 3.4 ;
      RECT 6.17 3.6 6.37 3.645 ;
  END
END iltri_stagectl_x1

MACRO iltri_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN iltri_tap 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IltriSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.89 0.48 5.19 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 0.48 0.15 ;
    END
  END VSS
END iltri_tap

MACRO iltri_fill1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN iltri_fill1 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IltriSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.89 0.48 5.19 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 0.48 0.15 ;
    END
  END VSS
END iltri_fill1

MACRO iltri_fill2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN iltri_fill2 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IltriSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.89 0.96 5.19 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 0.96 0.15 ;
    END
  END VSS
END iltri_fill2

MACRO iltri_fill4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN iltri_fill4 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IltriSite ;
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
END iltri_fill4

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
