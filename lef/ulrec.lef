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
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.52 2.49 9.68 2.75 ;
        RECT 9.495 2.45 9.705 3.085 ;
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
        RECT 0.88 0.55 1.14 1.37 ;
        RECT 1.92 0.55 2.18 1.37 ;
        RECT 2.96 0.55 3.22 1.37 ;
        RECT 8.94 0.55 9.2 1.37 ;
        RECT 7.9 0.55 8.16 1.37 ;
        RECT 6.86 0.55 7.12 1.37 ;
        RECT 0.93 1.29 1.09 1.63 ;
        RECT 1.97 1.29 2.13 1.63 ;
        RECT 3.01 1.29 3.17 1.63 ;
        RECT 8.99 1.29 9.15 1.63 ;
        RECT 7.95 1.29 8.11 1.63 ;
        RECT 6.91 1.29 7.07 1.63 ;
        RECT 4 2.13 4.26 2.59 ;
        RECT 5.82 2.13 6.08 2.59 ;
        RECT 4.05 1.73 4.21 2.21 ;
        RECT 5.87 1.73 6.03 2.21 ;
        RECT 0 1.55 10.08 1.81 ;
    END
  END PWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.36 0.55 0.62 1.37 ;
        RECT 1.4 0.55 1.66 1.37 ;
        RECT 2.44 0.55 2.7 1.37 ;
        RECT 3.48 0.55 3.74 1.37 ;
        RECT 4.52 0.55 4.78 1.37 ;
        RECT 3.48 2.13 3.74 2.59 ;
        RECT 4.52 2.13 4.78 2.59 ;
        RECT 3.53 2.59 3.69 2.96 ;
        RECT 4.57 2.59 4.73 2.96 ;
        RECT 3.53 2.8 5.035 2.96 ;
        RECT 4.825 2.8 5.085 2.96 ;
        RECT 3.51 2.26 3.71 2.46 ;
        RECT 0.38 0.74 0.58 0.94 ;
        RECT 1.43 0.74 1.63 0.94 ;
        RECT 2.47 0.74 2.67 0.94 ;
        RECT 3.51 0.74 3.71 0.94 ;
        RECT 4.55 0.74 4.75 0.94 ;
        RECT 0.375 0.695 0.585 0.985 ;
      LAYER Metal2 ;
        RECT 3.51 2.26 3.71 2.46 ;
        RECT 3.505 0.695 3.715 2.505 ;
        RECT 0.38 0.74 0.58 0.94 ;
        RECT 1.43 0.74 1.63 0.94 ;
        RECT 2.47 0.74 2.67 0.94 ;
        RECT 3.51 0.74 3.71 0.94 ;
        RECT 4.55 0.74 4.75 0.94 ;
        RECT 0.335 0.735 4.795 0.945 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.46 0.55 9.72 1.37 ;
        RECT 8.42 0.55 8.68 1.37 ;
        RECT 7.38 0.55 7.64 1.37 ;
        RECT 6.34 0.55 6.6 1.37 ;
        RECT 5.3 0.55 5.56 1.37 ;
        RECT 5.3 2.13 5.56 2.59 ;
        RECT 6.34 2.13 6.6 2.59 ;
        RECT 5.35 2.51 5.51 3.3 ;
        RECT 6.39 2.51 6.55 3.3 ;
        RECT 4.31 3.14 6.55 3.3 ;
        RECT 4.26 3.14 4.52 3.3 ;
        RECT 6.37 2.26 6.57 2.46 ;
        RECT 5.33 0.74 5.53 0.94 ;
        RECT 6.37 0.74 6.57 0.94 ;
        RECT 7.41 0.74 7.61 0.94 ;
        RECT 8.45 0.74 8.65 0.94 ;
        RECT 9.5 0.74 9.7 0.94 ;
        RECT 9.495 0.695 9.705 0.985 ;
      LAYER Metal2 ;
        RECT 6.37 2.26 6.57 2.46 ;
        RECT 6.365 0.695 6.575 2.505 ;
        RECT 5.33 0.74 5.53 0.94 ;
        RECT 6.37 0.74 6.57 0.94 ;
        RECT 7.41 0.74 7.61 0.94 ;
        RECT 8.45 0.74 8.65 0.94 ;
        RECT 9.5 0.74 9.7 0.94 ;
        RECT 5.285 0.735 9.745 0.945 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.08 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 4 0.55 4.26 1.37 ;
        RECT 5.82 0.55 6.08 1.37 ;
        RECT 4.05 -0.08 4.21 0.63 ;
        RECT 5.87 -0.08 6.03 0.63 ;
    END
  END VSS
END ulrec_pfal_inv_1

MACRO ulrec_ipfal_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulrec_ipfal_inv_1 0 0 ;
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.52 0.47 9.68 0.73 ;
        RECT 9.495 0.44 9.705 0.99 ;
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
        RECT 0.83 2.17 1.09 3.23 ;
        RECT 1.87 2.17 2.13 3.23 ;
        RECT 2.91 2.17 3.17 3.23 ;
        RECT 8.99 2.17 9.25 3.23 ;
        RECT 7.95 2.17 8.21 3.23 ;
        RECT 6.91 2.17 7.17 3.23 ;
        RECT 0.88 1.73 1.04 2.25 ;
        RECT 1.92 1.73 2.08 2.25 ;
        RECT 2.96 1.73 3.12 2.25 ;
        RECT 9.04 1.73 9.2 2.25 ;
        RECT 8 1.73 8.16 2.25 ;
        RECT 6.96 1.73 7.12 2.25 ;
        RECT 4 0.78 4.26 1.37 ;
        RECT 5.82 0.78 6.08 1.37 ;
        RECT 4.05 1.29 4.21 1.63 ;
        RECT 5.87 1.29 6.03 1.63 ;
        RECT 0 1.55 10.08 1.81 ;
    END
  END PWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 2.17 0.57 3.23 ;
        RECT 1.35 2.17 1.61 3.23 ;
        RECT 2.39 2.17 2.65 3.23 ;
        RECT 3.43 2.17 3.69 3.23 ;
        RECT 4.52 2.77 4.78 3.23 ;
        RECT 3.43 0.78 3.69 1.37 ;
        RECT 4.52 0.78 4.78 1.37 ;
        RECT 4.52 2.4 4.78 2.77 ;
        RECT 3.48 2.4 5.035 2.56 ;
        RECT 4.825 2.4 5.085 2.56 ;
        RECT 3.48 0.44 3.64 0.86 ;
        RECT 4.57 0.44 4.73 0.86 ;
        RECT 3.48 0.44 4.73 0.6 ;
        RECT 3.46 0.975 3.66 1.175 ;
        RECT 0.38 2.84 0.58 3.04 ;
        RECT 1.38 2.84 1.58 3.04 ;
        RECT 2.42 2.84 2.62 3.04 ;
        RECT 3.46 2.84 3.66 3.04 ;
        RECT 0.375 2.795 0.585 3.085 ;
      LAYER Metal2 ;
        RECT 3.46 0.975 3.66 1.175 ;
        RECT 3.455 0.93 3.665 3.085 ;
        RECT 0.38 2.84 0.58 3.04 ;
        RECT 1.38 2.84 1.58 3.04 ;
        RECT 2.42 2.84 2.62 3.04 ;
        RECT 3.46 2.84 3.66 3.04 ;
        RECT 0.335 2.835 3.705 3.045 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.51 2.17 9.77 3.23 ;
        RECT 8.47 2.17 8.73 3.23 ;
        RECT 7.43 2.17 7.69 3.23 ;
        RECT 6.39 2.17 6.65 3.23 ;
        RECT 5.3 2.77 5.56 3.23 ;
        RECT 5.3 0.78 5.56 1.37 ;
        RECT 6.39 0.78 6.65 1.37 ;
        RECT 5.35 2.06 5.51 2.85 ;
        RECT 6.44 2.06 6.6 2.85 ;
        RECT 4.31 2.06 6.6 2.22 ;
        RECT 4.26 2.06 4.52 2.22 ;
        RECT 5.35 0.44 5.51 0.86 ;
        RECT 6.44 0.44 6.6 0.86 ;
        RECT 5.35 0.44 6.6 0.6 ;
        RECT 6.42 0.975 6.62 1.175 ;
        RECT 6.42 2.84 6.62 3.04 ;
        RECT 7.46 2.84 7.66 3.04 ;
        RECT 8.5 2.84 8.7 3.04 ;
        RECT 9.5 2.84 9.7 3.04 ;
        RECT 9.495 2.795 9.705 3.085 ;
      LAYER Metal2 ;
        RECT 6.42 0.975 6.62 1.175 ;
        RECT 6.415 0.93 6.625 3.085 ;
        RECT 6.42 2.84 6.62 3.04 ;
        RECT 7.46 2.84 7.66 3.04 ;
        RECT 8.5 2.84 8.7 3.04 ;
        RECT 9.5 2.84 9.7 3.04 ;
        RECT 6.375 2.835 9.745 3.045 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.08 4 ;
        RECT 4 2.77 4.26 3.23 ;
        RECT 5.82 2.77 6.08 3.23 ;
        RECT 4.05 3.15 4.21 3.86 ;
        RECT 5.87 3.15 6.03 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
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
