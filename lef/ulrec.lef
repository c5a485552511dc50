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
