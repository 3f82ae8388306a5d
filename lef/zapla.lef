VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE zapla_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END zapla_site

MACRO zapla_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zapla_inv_1 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.55 0.715 1.81 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 0.755 1.055 3.465 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.44 5.26 ;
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
  OBS
    LAYER Metal1 ;
      RECT 0.385 0.22 0.545 1.355 ;
      RECT 0.385 2.865 0.545 4.82 ;
  END
END zapla_inv_1

MACRO zapla_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zapla_inv_2 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.55 0.7 1.81 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 0.755 1.04 3.465 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.92 5.26 ;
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
  OBS
    LAYER Metal1 ;
      RECT 0.37 0.22 0.53 1.355 ;
      RECT 0.37 2.865 0.53 4.82 ;
      RECT 1.39 0.22 1.55 1.355 ;
      RECT 1.39 2.865 1.55 4.82 ;
  END
END zapla_inv_2

MACRO zapla_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zapla_buf_1 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.67 1.55 1.25 1.81 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.43 0.745 1.59 3.485 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.92 5.26 ;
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
  OBS
    LAYER Metal1 ;
      RECT 0.33 1.035 0.49 2.44 ;
      RECT 0.33 2.44 0.98 2.6 ;
      RECT 0.33 2.6 0.49 3.475 ;
      RECT 0.92 0.22 1.08 1.295 ;
      RECT 0.92 2.875 1.08 4.82 ;
      RECT 0.98 2.39 1.14 2.65 ;
  END
END zapla_buf_1

MACRO zapla_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zapla_buf_2 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.655 1.55 1.235 1.81 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.415 0.755 1.575 3.465 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.4 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.315 0.755 0.475 2.44 ;
      RECT 0.315 2.44 0.965 2.6 ;
      RECT 0.315 2.6 0.475 3.465 ;
      RECT 0.905 0.22 1.065 1.355 ;
      RECT 0.905 2.865 1.065 4.82 ;
      RECT 0.965 2.39 1.125 2.65 ;
      RECT 1.925 0.22 2.085 1.355 ;
      RECT 1.925 2.865 2.085 4.82 ;
  END
END zapla_buf_2

MACRO zapla_inbuf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zapla_inbuf 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.67 1.55 1.25 1.81 ;
    END
  END A
  PIN XC
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.33 1.045 0.49 3.45 ;
    END
  END XC
  PIN XT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.43 1.045 1.59 3.45 ;
    END
  END XT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.92 5.26 ;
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
  OBS
    LAYER Metal1 ;
      RECT 0.49 2.44 0.98 2.6 ;
      RECT 0.92 0.22 1.08 1.305 ;
      RECT 0.92 2.85 1.08 4.82 ;
      RECT 0.98 2.39 1.14 2.65 ;
  END
END zapla_inbuf

MACRO zapla_dlychain
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zapla_dlychain 0 0 ;
  SIZE 5.28 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.55 0.595 1.81 ;
    END
  END CLK
  PIN CLKD_B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.855 1.095 5.015 3.205 ;
    END
  END CLKD_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 5.28 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.265 0.22 0.425 1.355 ;
      RECT 0.265 2.945 0.425 4.82 ;
      RECT 0.775 1.095 0.935 3.205 ;
      RECT 0.935 1.55 1.615 1.81 ;
      RECT 1.285 0.22 1.445 1.355 ;
      RECT 1.285 2.945 1.445 4.82 ;
      RECT 1.795 1.095 1.955 3.205 ;
      RECT 1.955 1.55 2.635 1.81 ;
      RECT 2.305 0.22 2.465 1.355 ;
      RECT 2.305 2.945 2.465 4.82 ;
      RECT 2.815 1.095 2.975 3.205 ;
      RECT 2.975 1.55 3.655 1.81 ;
      RECT 3.325 0.22 3.485 1.355 ;
      RECT 3.325 2.945 3.485 4.82 ;
      RECT 3.835 1.095 3.995 3.205 ;
      RECT 3.995 1.55 4.675 1.81 ;
      RECT 4.345 0.22 4.505 1.355 ;
      RECT 4.345 2.945 4.505 4.82 ;
  END
END zapla_dlychain

MACRO zapla_pdrv
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zapla_pdrv 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.71 1.55 1.01 2.21 ;
    END
  END CLK
  PIN CUT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.19 1.55 1.82 2.21 ;
    END
  END CUT
  PIN A
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 1.095 0.53 2.65 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.92 5.26 ;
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
  OBS
    LAYER Metal1 ;
      RECT 0.37 2.9 0.53 4.82 ;
      RECT 0.53 2.44 1.39 2.6 ;
      RECT 0.88 0.22 1.04 1.355 ;
      RECT 1.39 2.39 1.55 3.5 ;
  END
END zapla_pdrv

MACRO zapla_pdrv_blair
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zapla_pdrv_blair 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.725 1.55 1.34 1.81 ;
    END
  END CLK
  PIN A
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.095 0.545 2.65 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.44 5.26 ;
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
  OBS
    LAYER Metal1 ;
      RECT 0.385 2.845 0.545 4.82 ;
      RECT 0.545 2.44 0.895 2.6 ;
      RECT 0.895 0.22 1.055 1.355 ;
      RECT 0.895 2.39 1.055 3.105 ;
  END
END zapla_pdrv_blair

MACRO zapla_outbuf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zapla_outbuf 0 0 ;
  SIZE 4.8 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.55 0.685 1.81 ;
    END
  END CLK
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.285 1.045 4.445 3.45 ;
    END
  END OUT
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.885 2.39 2.045 3.155 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 4.8 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.355 0.22 0.515 1.355 ;
      RECT 0.355 2.945 0.515 4.82 ;
      RECT 0.865 1.095 1.025 3.205 ;
      RECT 1.025 1.55 1.79 1.81 ;
      RECT 1.375 2.895 1.535 4.82 ;
      RECT 2.045 2.44 3.945 2.6 ;
      RECT 2.575 1.55 4.285 1.81 ;
      RECT 3.265 2.895 3.425 4.82 ;
      RECT 3.775 0.22 3.935 1.305 ;
      RECT 3.775 2.85 3.935 4.82 ;
      RECT 3.945 2.39 4.105 2.65 ;
  END
END zapla_outbuf

MACRO zapla_condeval
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zapla_condeval 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.21 1.55 2.78 1.81 ;
    END
  END A
  PIN CLKD_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.55 0.67 1.81 ;
    END
  END CLKD_B
  PIN CUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.87 1.095 2.03 2.65 ;
    END
  END CUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.88 5.26 ;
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
  OBS
    LAYER Metal1 ;
      RECT 0.34 0.22 0.5 1.355 ;
      RECT 0.34 2.945 0.5 4.82 ;
      RECT 0.85 1.095 1.01 3.205 ;
      RECT 1.01 1.55 1.69 1.81 ;
      RECT 1.36 0.22 1.52 1.355 ;
      RECT 1.36 2.975 1.52 4.82 ;
      RECT 1.87 2.975 2.03 3.575 ;
      RECT 2.03 2.44 2.38 2.6 ;
      RECT 2.38 0.22 2.54 1.355 ;
      RECT 2.38 2.39 2.54 3.575 ;
  END
END zapla_condeval

MACRO zapla_ifc
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zapla_ifc 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.67 1.55 1.25 1.81 ;
    END
  END A
  PIN C
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.43 1.045 1.59 3.45 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.92 5.26 ;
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
  OBS
    LAYER Metal1 ;
      RECT 0.33 1.095 0.49 2.44 ;
      RECT 0.33 2.44 0.98 2.6 ;
      RECT 0.33 2.6 0.49 3.205 ;
      RECT 0.92 0.22 1.08 1.355 ;
      RECT 0.92 2.945 1.08 4.82 ;
      RECT 0.98 2.39 1.14 2.65 ;
  END
END zapla_ifc

MACRO zapla_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN zapla_tiehi 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 2.39 1.04 3.495 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.44 5.26 ;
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
  OBS
    LAYER Metal1 ;
      RECT 0.37 0.22 0.53 1.305 ;
      RECT 0.37 2.895 0.53 4.82 ;
      RECT 0.625 1.55 1.04 1.81 ;
      RECT 0.88 1.045 1.04 1.55 ;
  END
END zapla_tiehi

MACRO zapla_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN zapla_tielo 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.045 1.04 1.81 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.44 5.26 ;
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
  OBS
    LAYER Metal1 ;
      RECT 0.37 0.22 0.53 1.305 ;
      RECT 0.37 2.895 0.53 4.82 ;
      RECT 0.625 2.39 1.04 2.65 ;
      RECT 0.88 2.65 1.04 3.495 ;
  END
END zapla_tielo

MACRO zapla_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN zapla_tap 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.96 5.26 ;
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
  OBS
    LAYER Metal1 ;
      RECT 0.4 0.22 0.56 1.835 ;
      RECT 0.4 2.815 0.56 4.82 ;
  END
END zapla_tap

MACRO zapla_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN zapla_fill_1 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.48 5.26 ;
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
END zapla_fill_1

MACRO zapla_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN zapla_fill_2 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.96 5.26 ;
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
END zapla_fill_2

MACRO zapla_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN zapla_fill_4 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.92 5.26 ;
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
END zapla_fill_4

MACRO zapla_fill_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN zapla_fill_8 0 0 ;
  SIZE 3.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE zapla_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.84 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
END zapla_fill_8

END LIBRARY
