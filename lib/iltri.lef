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
