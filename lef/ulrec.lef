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
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.75 2.44 3.01 2.6 ;
        RECT 2.735 2.36 3.025 2.68 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 2.44 0.61 2.6 ;
        RECT 0.335 2.36 0.625 2.68 ;
    END
  END A_N
  PIN PWR
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 0.55 0.6 0.86 ;
        RECT 2.68 0.55 2.94 0.86 ;
        RECT 0.39 0.78 0.55 1.63 ;
        RECT 2.73 0.78 2.89 1.63 ;
        RECT 1.51 2.13 1.77 2.29 ;
        RECT 1.56 1.73 1.72 2.21 ;
        RECT 0 1.55 1 1.81 ;
        RECT 1 1.6 2.56 1.81 ;
        RECT 2.56 1.55 3.36 1.81 ;
    END
  END PWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 0.55 1.11 0.86 ;
        RECT 0.85 0.55 1.11 0.71 ;
        RECT 0.85 0.86 1.11 1.08 ;
        RECT 0.9 0.92 1.95 1.08 ;
        RECT 1.74 0.92 2 1.08 ;
        RECT 0.85 2.13 1.11 2.29 ;
        RECT 0.85 2.29 1.11 2.68 ;
        RECT 0.9 2.52 1.95 2.68 ;
        RECT 1.74 2.52 2 2.68 ;
        RECT 0.815 0.735 1.105 0.945 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.17 0.55 2.43 0.71 ;
        RECT 2.17 0.55 2.43 0.86 ;
        RECT 2.22 0.78 2.38 1.42 ;
        RECT 1.23 1.26 2.38 1.42 ;
        RECT 1.18 1.26 1.44 1.42 ;
        RECT 2.17 2.13 2.43 2.29 ;
        RECT 2.22 2.21 2.38 3.1 ;
        RECT 1.23 2.94 2.38 3.1 ;
        RECT 1.18 2.94 1.44 3.1 ;
        RECT 2.255 1.155 2.545 1.365 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 1.51 0.55 1.77 0.71 ;
        RECT 1.56 -0.08 1.72 0.63 ;
    END
  END VSS
END ulrec_pfal_inv_1

MACRO ulrec_ipfal_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulrec_ipfal_inv_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.75 1.125 3.01 1.285 ;
        RECT 2.735 1.04 3.025 1.365 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 1.125 0.61 1.285 ;
        RECT 0.335 1.04 0.625 1.365 ;
    END
  END A_N
  PIN PWR
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 2.77 0.6 3.23 ;
        RECT 2.68 2.77 2.94 3.23 ;
        RECT 0.39 1.73 0.55 2.85 ;
        RECT 2.73 1.73 2.89 2.85 ;
        RECT 1.51 1.15 1.77 1.31 ;
        RECT 1.56 1.23 1.72 1.63 ;
        RECT 0 1.55 3.36 1.81 ;
    END
  END PWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 2.77 1.11 3.23 ;
        RECT 0.85 3.07 1.11 3.23 ;
        RECT 0.85 2.44 1.11 2.77 ;
        RECT 0.9 2.44 1.95 2.6 ;
        RECT 1.74 2.44 2 2.6 ;
        RECT 0.85 1.15 1.11 1.31 ;
        RECT 0.85 0.78 1.11 1.15 ;
        RECT 0.9 0.78 1.95 0.94 ;
        RECT 1.74 0.78 2 0.94 ;
        RECT 0.815 2.415 1.105 2.625 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.17 3.07 2.43 3.23 ;
        RECT 2.17 2.77 2.43 3.23 ;
        RECT 2.22 2.02 2.38 2.85 ;
        RECT 1.23 2.02 2.38 2.18 ;
        RECT 1.18 2.02 1.44 2.18 ;
        RECT 2.17 1.15 2.43 1.31 ;
        RECT 2.22 0.44 2.38 1.23 ;
        RECT 1.23 0.44 2.38 0.6 ;
        RECT 1.18 0.44 1.44 0.6 ;
        RECT 2.255 1.995 2.545 2.205 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 1.51 3.07 1.77 3.23 ;
        RECT 1.56 3.15 1.72 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
END ulrec_ipfal_inv_1

MACRO ulrec_mpfal_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulrec_mpfal_inv_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.71 2.44 3.97 2.6 ;
        RECT 3.695 2.36 3.985 2.68 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 2.44 0.61 2.6 ;
        RECT 0.335 2.36 0.625 2.68 ;
    END
  END A_N
  PIN PWR
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 0.55 0.6 0.86 ;
        RECT 2.68 0.55 2.94 0.86 ;
        RECT 0.39 0.78 0.55 1.63 ;
        RECT 2.73 0.78 2.89 1.63 ;
        RECT 1.51 2.13 1.77 2.29 ;
        RECT 1.56 1.73 1.72 2.21 ;
        RECT 0 1.55 1 1.81 ;
        RECT 1 1.6 2.56 1.81 ;
        RECT 2.56 1.55 4.32 1.81 ;
    END
  END PWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 0.55 1.11 0.86 ;
        RECT 0.85 0.55 1.11 0.71 ;
        RECT 0.85 0.86 1.11 1.08 ;
        RECT 0.9 0.92 1.95 1.08 ;
        RECT 1.74 0.92 2 1.08 ;
        RECT 0.85 2.13 1.11 2.29 ;
        RECT 0.85 2.29 1.11 2.68 ;
        RECT 0.9 2.52 1.95 2.68 ;
        RECT 1.74 2.52 2 2.68 ;
        RECT 0.815 0.735 1.105 0.945 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.17 0.55 2.43 0.71 ;
        RECT 2.17 0.55 2.43 0.86 ;
        RECT 2.22 0.78 2.38 1.42 ;
        RECT 1.23 1.26 2.38 1.42 ;
        RECT 1.18 1.26 1.44 1.42 ;
        RECT 2.17 2.13 2.43 2.29 ;
        RECT 2.22 2.21 2.38 3.1 ;
        RECT 1.23 2.94 2.38 3.1 ;
        RECT 1.18 2.94 1.44 3.1 ;
        RECT 2.255 1.155 2.545 1.365 ;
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
        RECT 3.7 0.55 3.96 0.71 ;
        RECT 3.75 -0.08 3.91 0.63 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.51 0.55 1.77 0.71 ;
      RECT 3.19 0.55 3.45 0.71 ;
      RECT 3.24 0.63 3.4 1.08 ;
      RECT 3.24 0.92 3.655 1.08 ;
      RECT 3.445 0.92 3.705 1.08 ;
      RECT 1.415 0.525 1.865 0.735 ;
      RECT 1.54 0.53 1.74 0.73 ;
      RECT 3.175 0.525 3.465 0.735 ;
      RECT 3.22 0.53 3.42 0.73 ;
    LAYER Metal2 ;
      RECT 1.54 0.53 1.74 0.73 ;
      RECT 3.22 0.53 3.42 0.73 ;
      RECT 1.495 0.525 3.465 0.735 ;
  END
END ulrec_mpfal_inv_1

MACRO ulrec_tap_1
  CLASS CORE ;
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

END LIBRARY
