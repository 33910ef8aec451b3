# Iltri cell library LEF, generated from the layout by python3 -m iltri.lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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

END LIBRARY
