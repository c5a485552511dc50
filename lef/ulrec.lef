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
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.32 2.49 2.48 2.75 ;
        RECT 2.295 2.45 2.505 3.085 ;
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
        RECT 2.26 1.55 2.88 1.81 ;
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
        RECT 1.87 0.55 2.13 0.71 ;
        RECT 1.87 0.55 2.13 0.86 ;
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
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 1.3 0.55 1.56 0.71 ;
        RECT 1.35 -0.08 1.51 0.63 ;
    END
  END VSS
END ulrec_pfal_inv_1

MACRO ulrec_ipfal_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulrec_ipfal_inv_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.32 0.47 2.48 0.73 ;
        RECT 2.295 0.44 2.505 0.99 ;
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
        RECT 0.22 2.77 0.48 3.23 ;
        RECT 2.38 2.77 2.64 3.23 ;
        RECT 0.27 1.73 0.43 2.85 ;
        RECT 2.43 1.73 2.59 2.85 ;
        RECT 1.3 1.15 1.56 1.31 ;
        RECT 1.35 1.23 1.51 1.63 ;
        RECT 0 1.55 2.88 1.81 ;
    END
  END PWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.73 2.77 0.99 3.23 ;
        RECT 0.73 3.07 0.99 3.23 ;
        RECT 0.73 2.44 0.99 2.77 ;
        RECT 0.78 2.44 1.65 2.6 ;
        RECT 1.44 2.44 1.7 2.6 ;
        RECT 0.73 1.15 0.99 1.31 ;
        RECT 0.78 0.78 0.94 1.15 ;
        RECT 0.78 0.78 1.65 0.94 ;
        RECT 1.44 0.78 1.7 0.94 ;
        RECT 0.815 2.415 1.105 2.625 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.87 3.07 2.13 3.23 ;
        RECT 1.87 2.77 2.13 3.23 ;
        RECT 1.92 2.02 2.08 2.85 ;
        RECT 0.92 2.02 2.08 2.18 ;
        RECT 0.87 2.02 1.13 2.18 ;
        RECT 1.87 1.15 2.13 1.31 ;
        RECT 1.92 0.44 2.08 1.23 ;
        RECT 0.92 0.44 2.08 0.6 ;
        RECT 0.87 0.44 1.13 0.6 ;
        RECT 1.775 1.995 2.065 2.205 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
        RECT 1.3 3.07 1.56 3.23 ;
        RECT 1.35 3.15 1.51 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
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
        RECT 1.87 0.55 2.13 0.71 ;
        RECT 1.87 0.55 2.13 0.86 ;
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
        RECT 3.4 0.55 3.66 0.71 ;
        RECT 3.45 -0.08 3.61 0.63 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.3 0.55 1.56 0.71 ;
      RECT 2.89 0.55 3.15 0.71 ;
      RECT 2.94 0.63 3.1 1.08 ;
      RECT 2.94 0.92 3.355 1.08 ;
      RECT 3.145 0.92 3.405 1.08 ;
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
