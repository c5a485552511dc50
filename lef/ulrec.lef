# written by tclsh tcl/write_views.tcl from the drawn layouts
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO ulrec_pfal_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulrec_pfal_inv_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.76 2.49 3.92 2.75 ;
        RECT 3.735 2.45 3.945 3.085 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 2.49 0.56 2.75 ;
        RECT 0.375 2.45 0.585 3.085 ;
    END
  END A_N
  PIN PWR
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 0.55 1.06 1.37 ;
        RECT 3.26 0.55 3.52 1.37 ;
        RECT 0.85 1.29 1.01 1.63 ;
        RECT 3.31 1.29 3.47 1.63 ;
        RECT 2.03 2.13 2.29 2.59 ;
        RECT 2.08 1.73 2.24 2.21 ;
        RECT 0 1.55 4.32 1.81 ;
    END
  END PWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 0.55 0.46 1.37 ;
        RECT 1.4 0.55 1.66 1.37 ;
        RECT 1.4 2.13 1.66 2.59 ;
        RECT 1.45 2.59 1.61 2.96 ;
        RECT 1.45 2.8 2.44 2.96 ;
        RECT 2.23 2.8 2.49 2.96 ;
        RECT 1.43 2.26 1.63 2.46 ;
        RECT 0.38 0.74 0.58 0.94 ;
        RECT 1.43 0.74 1.63 0.94 ;
        RECT 0.375 0.695 0.585 0.985 ;
      LAYER Metal2 ;
        RECT 1.43 2.26 1.63 2.46 ;
        RECT 1.425 0.695 1.635 2.505 ;
        RECT 0.38 0.74 0.58 0.94 ;
        RECT 1.43 0.74 1.63 0.94 ;
        RECT 0.335 0.735 1.675 0.945 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.86 0.55 4.12 1.37 ;
        RECT 2.66 0.55 2.92 1.37 ;
        RECT 2.66 2.13 2.92 2.59 ;
        RECT 2.71 2.51 2.87 3.3 ;
        RECT 1.59 3.14 2.87 3.3 ;
        RECT 1.54 3.14 1.8 3.3 ;
        RECT 2.69 2.26 2.89 2.46 ;
        RECT 3.74 0.74 3.94 0.94 ;
        RECT 2.69 0.74 2.89 0.94 ;
        RECT 3.735 0.695 3.945 0.985 ;
      LAYER Metal2 ;
        RECT 2.69 2.26 2.89 2.46 ;
        RECT 2.685 0.695 2.895 2.505 ;
        RECT 3.74 0.74 3.94 0.94 ;
        RECT 2.69 0.74 2.89 0.94 ;
        RECT 2.645 0.735 3.985 0.945 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 2.03 0.55 2.29 1.37 ;
        RECT 2.08 -0.08 2.24 0.63 ;
    END
  END VSS
END ulrec_pfal_inv_1

MACRO ulrec_ipfal_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulrec_ipfal_inv_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.76 0.47 3.92 0.73 ;
        RECT 3.735 0.44 3.945 0.99 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 0.47 0.56 0.73 ;
        RECT 0.375 0.44 0.585 0.99 ;
    END
  END A_N
  PIN PWR
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.79 2.17 1.05 3.23 ;
        RECT 3.29 2.17 3.55 3.23 ;
        RECT 0.84 1.73 1 2.25 ;
        RECT 3.34 1.73 3.5 2.25 ;
        RECT 2.04 0.55 2.3 1.37 ;
        RECT 2.09 1.29 2.25 1.63 ;
        RECT 0 1.55 4.32 1.81 ;
    END
  END PWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.27 2.17 0.53 3.23 ;
        RECT 1.31 2.17 1.57 3.23 ;
        RECT 1.31 2.77 1.57 3.23 ;
        RECT 1.31 2.17 1.57 2.4 ;
        RECT 1.36 2.4 2.54 2.56 ;
        RECT 2.33 2.4 2.59 2.56 ;
        RECT 1.31 0.55 1.57 1.37 ;
        RECT 1.34 0.86 1.54 1.06 ;
        RECT 0.38 2.84 0.58 3.04 ;
        RECT 1.34 2.84 1.54 3.04 ;
        RECT 0.375 2.795 0.585 3.085 ;
      LAYER Metal2 ;
        RECT 1.34 0.86 1.54 1.06 ;
        RECT 1.335 0.815 1.545 3.085 ;
        RECT 0.38 2.84 0.58 3.04 ;
        RECT 1.34 2.84 1.54 3.04 ;
        RECT 0.335 2.835 1.585 3.045 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.81 2.17 4.07 3.23 ;
        RECT 2.77 2.17 3.03 3.23 ;
        RECT 2.77 2.77 3.03 3.23 ;
        RECT 2.82 2.06 2.98 2.25 ;
        RECT 2.77 2.17 3.03 2.22 ;
        RECT 1.8 2.06 2.98 2.22 ;
        RECT 1.75 2.06 2.01 2.22 ;
        RECT 2.77 0.55 3.03 1.37 ;
        RECT 2.8 0.86 3 1.06 ;
        RECT 3.74 2.84 3.94 3.04 ;
        RECT 2.8 2.84 3 3.04 ;
        RECT 3.735 2.795 3.945 3.085 ;
      LAYER Metal2 ;
        RECT 2.8 0.86 3 1.06 ;
        RECT 2.795 0.815 3.005 3.085 ;
        RECT 3.74 2.84 3.94 3.04 ;
        RECT 2.8 2.84 3 3.04 ;
        RECT 2.755 2.835 3.985 3.045 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 2.04 2.77 2.3 3.23 ;
        RECT 2.09 3.15 2.25 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
END ulrec_ipfal_inv_1

MACRO ulrec_mpfal_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulrec_mpfal_inv_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.28 2.49 3.44 2.75 ;
        RECT 3.255 2.45 3.465 3.085 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 2.49 0.56 2.75 ;
        RECT 0.375 2.45 0.585 3.085 ;
    END
  END A_N
  PIN PWR
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.22 0.55 0.48 0.86 ;
        RECT 2.38 0.55 2.64 0.86 ;
        RECT 0.27 0.78 0.43 1.63 ;
        RECT 2.43 0.78 2.59 1.63 ;
        RECT 1.3 2.13 1.56 2.29 ;
        RECT 1.35 1.73 1.51 2.21 ;
        RECT 0 1.55 0.69 1.81 ;
        RECT 0.69 1.6 2.26 1.81 ;
        RECT 2.26 1.55 3.84 1.81 ;
    END
  END PWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.73 0.55 0.99 0.86 ;
        RECT 0.73 0.55 0.99 0.71 ;
        RECT 0.73 0.86 0.99 1.08 ;
        RECT 0.78 0.92 1.65 1.08 ;
        RECT 1.44 0.92 1.7 1.08 ;
        RECT 0.73 2.13 0.99 2.29 ;
        RECT 0.78 2.29 0.94 2.66 ;
        RECT 0.78 2.5 1.65 2.66 ;
        RECT 1.44 2.5 1.7 2.66 ;
        RECT 0.815 0.735 1.105 0.945 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.87 0.55 2.13 0.86 ;
        RECT 1.87 0.55 2.13 0.71 ;
        RECT 1.92 0.78 2.08 1.42 ;
        RECT 0.92 1.26 2.08 1.42 ;
        RECT 0.87 1.26 1.13 1.42 ;
        RECT 1.87 2.13 2.13 2.29 ;
        RECT 1.92 2.21 2.08 3.1 ;
        RECT 0.92 2.94 2.08 3.1 ;
        RECT 0.87 2.94 1.13 3.1 ;
        RECT 1.775 2.835 2.065 3.045 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 3.4 0.55 3.66 0.96 ;
        RECT 3.45 -0.08 3.61 0.63 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.3 0.55 1.56 0.71 ;
      RECT 2.89 0.55 3.15 0.96 ;
      RECT 2.94 0.88 3.1 1.33 ;
      RECT 2.94 1.17 3.355 1.33 ;
      RECT 3.145 1.17 3.405 1.33 ;
      RECT 1.285 0.42 1.575 0.735 ;
      RECT 1.33 0.53 1.53 0.73 ;
      RECT 2.875 0.525 3.165 0.735 ;
      RECT 2.92 0.53 3.12 0.73 ;
    LAYER Metal2 ;
      RECT 1.33 0.53 1.53 0.73 ;
      RECT 2.92 0.53 3.12 0.73 ;
      RECT 1.285 0.525 3.165 0.735 ;
  END
END ulrec_mpfal_inv_1

MACRO ulrec_pfal_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulrec_pfal_xor2_1 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.5 2.015 0.76 2.175 ;
        RECT 4.16 2.015 4.42 2.175 ;
        RECT 0.55 2.015 4.37 2.175 ;
        RECT 0.335 1.995 0.625 2.205 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.36 3.155 2.62 3.315 ;
        RECT 4.76 3.155 5.02 3.315 ;
        RECT 2.41 3.155 4.97 3.315 ;
        RECT 4.175 2.835 4.465 3.045 ;
        RECT 4.175 2.94 4.465 3.315 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.13 2.395 1.39 2.555 ;
        RECT 5.39 2.395 5.65 2.555 ;
        RECT 1.18 2.395 5.6 2.555 ;
        RECT 1.295 2.415 1.585 2.625 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.73 2.775 1.99 2.935 ;
        RECT 3.53 2.775 3.79 2.935 ;
        RECT 1.78 2.775 3.74 2.935 ;
        RECT 1.775 2.835 2.065 3.045 ;
    END
  END B_N
  PIN PWR
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.43 0.55 1.69 1.37 ;
        RECT 4.46 0.55 4.72 1.37 ;
        RECT 1.48 1.29 1.64 1.63 ;
        RECT 4.51 1.29 4.67 1.63 ;
        RECT 6.86 2.13 7.12 2.59 ;
        RECT 6.91 1.73 7.07 2.21 ;
        RECT 0 1.55 8.16 1.81 ;
    END
  END PWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.2 0.55 3.46 1.37 ;
        RECT 5.72 0.55 5.98 1.37 ;
        RECT 6.23 0.55 6.49 1.37 ;
        RECT 6.23 2.13 6.49 2.59 ;
        RECT 6.28 2.59 6.44 2.96 ;
        RECT 6.28 2.8 7.27 2.96 ;
        RECT 7.06 2.8 7.32 2.96 ;
        RECT 5.85 0.55 6.36 1.37 ;
        RECT 3.23 1.16 3.43 1.36 ;
        RECT 3.185 1.155 3.475 1.365 ;
        RECT 5.75 1.16 5.95 1.36 ;
        RECT 5.705 1.155 5.995 1.365 ;
        RECT 6.26 1.16 6.46 1.36 ;
        RECT 6.215 1.155 6.505 1.365 ;
        RECT 6.26 2.26 6.46 2.46 ;
        RECT 3.215 1.155 3.505 1.365 ;
      LAYER Metal2 ;
        RECT 3.23 1.16 3.43 1.36 ;
        RECT 5.75 1.16 5.95 1.36 ;
        RECT 6.26 1.16 6.46 1.36 ;
        RECT 3.185 1.155 6.505 1.365 ;
        RECT 6.26 2.26 6.46 2.46 ;
        RECT 6.255 1.155 6.465 2.505 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 0.55 0.43 1.37 ;
        RECT 2.69 0.55 2.95 1.37 ;
        RECT 7.49 0.55 7.75 1.37 ;
        RECT 7.49 2.13 7.75 2.59 ;
        RECT 7.54 2.51 7.7 3.3 ;
        RECT 6.42 3.14 7.7 3.3 ;
        RECT 6.37 3.14 6.63 3.3 ;
        RECT 0.2 0.74 0.4 0.94 ;
        RECT 0.155 0.735 0.445 0.945 ;
        RECT 2.72 0.74 2.92 0.94 ;
        RECT 2.675 0.735 2.965 0.945 ;
        RECT 7.52 0.74 7.72 0.94 ;
        RECT 7.475 0.735 7.765 0.945 ;
        RECT 7.52 2.26 7.72 2.46 ;
        RECT 0.375 0.695 0.585 0.985 ;
      LAYER Metal2 ;
        RECT 0.2 0.74 0.4 0.94 ;
        RECT 2.72 0.74 2.92 0.94 ;
        RECT 0.155 0.735 2.965 0.945 ;
        RECT 7.52 0.74 7.72 0.94 ;
        RECT 7.475 0.735 7.765 0.945 ;
        RECT 2.715 0.105 2.925 0.945 ;
        RECT 7.515 0.105 7.725 0.945 ;
        RECT 2.715 0.105 7.725 0.315 ;
        RECT 7.52 2.26 7.72 2.46 ;
        RECT 7.515 0.735 7.725 2.505 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.16 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 6.86 0.55 7.12 1.37 ;
        RECT 6.91 -0.08 7.07 0.63 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.83 0.55 1.09 1.37 ;
    LAYER Metal1 ;
      RECT 2.03 0.55 2.29 1.37 ;
    LAYER Metal1 ;
      RECT 3.86 0.55 4.12 1.37 ;
    LAYER Metal1 ;
      RECT 5.06 0.55 5.32 1.37 ;
  END
END ulrec_pfal_xor2_1

MACRO ulrec_ipfal_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulrec_ipfal_xor2_1 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.755 0.825 1.015 0.985 ;
        RECT 0.6 0.8 1.03 1.01 ;
        RECT 0.785 0.805 0.985 1.005 ;
        RECT 3.965 0.825 4.225 0.985 ;
        RECT 3.95 0.8 4.38 1.01 ;
        RECT 3.995 0.805 4.195 1.005 ;
        RECT 0.815 0.735 1.105 0.945 ;
      LAYER Metal2 ;
        RECT 0.785 0.805 0.985 1.005 ;
        RECT 3.995 0.805 4.195 1.005 ;
        RECT 0.78 0.34 0.99 1.05 ;
        RECT 3.99 0.34 4.2 1.05 ;
        RECT 0.74 0.34 4.24 0.55 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.345 1.21 2.605 1.37 ;
        RECT 4.475 1.21 4.735 1.37 ;
        RECT 2.395 1.21 4.685 1.37 ;
        RECT 4.655 1.155 4.945 1.365 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.805 0.825 2.065 0.985 ;
        RECT 1.79 0.8 2.22 1.01 ;
        RECT 1.835 0.805 2.035 1.005 ;
        RECT 3.425 0.825 3.685 0.985 ;
        RECT 3.27 0.8 3.7 1.01 ;
        RECT 3.455 0.805 3.655 1.005 ;
        RECT 1.775 1.155 2.065 1.365 ;
        RECT 1.775 0.8 2.065 1.26 ;
      LAYER Metal2 ;
        RECT 1.835 0.805 2.035 1.005 ;
        RECT 3.455 0.805 3.655 1.005 ;
        RECT 1.79 0.8 3.7 1.01 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 0.44 1.555 0.6 ;
        RECT 5.015 0.44 5.275 0.6 ;
        RECT 1.345 0.44 5.225 0.6 ;
        RECT 4.655 0.735 4.945 0.945 ;
        RECT 4.655 0.44 4.945 0.84 ;
    END
  END B_N
  PIN PWR
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.55 2.41 1.81 3.23 ;
        RECT 4.22 2.41 4.48 3.23 ;
        RECT 1.6 1.73 1.76 2.49 ;
        RECT 4.27 1.73 4.43 2.49 ;
        RECT 6.54 0.55 6.8 1.37 ;
        RECT 6.59 1.29 6.75 1.63 ;
        RECT 0 1.55 7.68 1.81 ;
    END
  END PWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.14 2.41 3.4 3.23 ;
        RECT 5.3 2.41 5.56 3.23 ;
        RECT 5.81 2.77 6.07 3.23 ;
        RECT 5.81 0.55 6.07 1.37 ;
        RECT 5.81 2.4 6.07 2.77 ;
        RECT 5.86 2.4 7.04 2.56 ;
        RECT 6.83 2.4 7.09 2.56 ;
        RECT 5.43 2.415 5.94 3.23 ;
        RECT 3.17 2.42 3.37 2.62 ;
        RECT 3.125 2.415 3.415 2.625 ;
        RECT 5.33 2.42 5.53 2.62 ;
        RECT 5.285 2.415 5.575 2.625 ;
        RECT 5.84 2.42 6.04 2.62 ;
        RECT 5.795 2.415 6.085 2.625 ;
        RECT 5.84 0.86 6.04 1.06 ;
        RECT 3.255 2.375 3.465 2.665 ;
      LAYER Metal2 ;
        RECT 3.17 2.42 3.37 2.62 ;
        RECT 5.33 2.42 5.53 2.62 ;
        RECT 5.84 2.42 6.04 2.62 ;
        RECT 3.125 2.415 6.085 2.625 ;
        RECT 5.84 0.86 6.04 1.06 ;
        RECT 5.835 0.815 6.045 2.625 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.47 2.41 0.73 3.23 ;
        RECT 2.63 2.41 2.89 3.23 ;
        RECT 7.27 2.77 7.53 3.23 ;
        RECT 7.27 0.55 7.53 1.37 ;
        RECT 7.32 2.06 7.48 2.85 ;
        RECT 6.3 2.06 7.48 2.22 ;
        RECT 6.25 2.06 6.51 2.22 ;
        RECT 0.5 2.84 0.7 3.04 ;
        RECT 0.455 2.835 0.745 3.045 ;
        RECT 2.66 2.84 2.86 3.04 ;
        RECT 2.615 2.835 2.905 3.045 ;
        RECT 7.3 2.84 7.5 3.04 ;
        RECT 7.255 2.835 7.545 3.045 ;
        RECT 7.3 0.86 7.5 1.06 ;
        RECT 0.375 2.795 0.585 3.085 ;
      LAYER Metal2 ;
        RECT 0.5 2.84 0.7 3.04 ;
        RECT 2.66 2.84 2.86 3.04 ;
        RECT 0.455 2.835 2.905 3.045 ;
        RECT 7.3 2.84 7.5 3.04 ;
        RECT 7.255 2.835 7.545 3.045 ;
        RECT 2.655 2.835 2.865 3.675 ;
        RECT 7.295 2.835 7.505 3.675 ;
        RECT 2.655 3.465 7.505 3.675 ;
        RECT 7.3 0.86 7.5 1.06 ;
        RECT 7.295 0.815 7.505 3.045 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
        RECT 6.54 2.77 6.8 3.23 ;
        RECT 6.59 3.15 6.75 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.04 2.41 1.3 3.23 ;
    LAYER Metal1 ;
      RECT 2.06 2.41 2.32 3.23 ;
    LAYER Metal1 ;
      RECT 3.71 2.41 3.97 3.23 ;
    LAYER Metal1 ;
      RECT 4.73 2.41 4.99 3.23 ;
  END
END ulrec_ipfal_xor2_1

MACRO ulrec_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN ulrec_tap_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN PWR
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 1.55 1.44 1.81 ;
    END
  END PWR
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
END ulrec_tap_1

MACRO ulrec_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ulrec_fill_1 0 0 ;
  SIZE 0.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN PWR
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 1.55 0.48 1.81 ;
    END
  END PWR
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.48 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END ulrec_fill_1

MACRO ulrec_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ulrec_fill_2 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN PWR
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 1.55 0.96 1.81 ;
    END
  END PWR
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END ulrec_fill_2

MACRO ulrec_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ulrec_fill_4 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN PWR
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 1.55 1.92 1.81 ;
    END
  END PWR
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
END ulrec_fill_4

MACRO ulrec_tiehi_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulrec_tiehi_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 2.13 1.09 2.79 ;
        RECT 0.855 2.375 1.065 2.665 ;
    END
  END L_HI
  PIN PWR
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 1.55 1.44 1.81 ;
    END
  END PWR
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
        RECT 0.32 2.13 0.58 2.79 ;
        RECT 0.37 2.71 0.53 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.32 0.55 0.58 0.71 ;
        RECT 0.37 -0.08 0.53 0.63 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.83 0.55 1.09 0.71 ;
      RECT 0.88 0.63 1.04 1.18 ;
      RECT 0.625 1.02 1.04 1.18 ;
      RECT 0.575 1.02 0.835 1.18 ;
  END
END ulrec_tiehi_1

MACRO ulrec_tielo_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulrec_tielo_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 0.55 1.09 1.21 ;
        RECT 0.855 0.695 1.065 0.985 ;
    END
  END L_LO
  PIN PWR
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 1.55 1.44 1.81 ;
    END
  END PWR
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
        RECT 0.32 3.07 0.58 3.23 ;
        RECT 0.37 3.15 0.53 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.32 0.55 0.58 1.21 ;
        RECT 0.37 -0.08 0.53 0.63 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.83 3.07 1.09 3.23 ;
      RECT 0.88 2.37 1.04 3.15 ;
      RECT 0.625 2.37 1.04 2.53 ;
      RECT 0.575 2.37 0.835 2.53 ;
  END
END ulrec_tielo_1

END LIBRARY
