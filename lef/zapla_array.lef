VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO zapla_and_1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN zapla_and_1 0 0 ;
  SIZE 1.11 BY 0.84 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.34 1.11 0.5 ;
    END
  END a
  PIN xc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.76 0 0.89 0.84 ;
    END
  END xc
  PIN xt
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.22 0 0.35 0.84 ;
    END
  END xt
END zapla_and_1

MACRO zapla_and_0
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN zapla_and_0 0 0 ;
  SIZE 1.11 BY 0.84 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.34 1.11 0.5 ;
    END
  END a
  PIN xc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.76 0 0.89 0.84 ;
    END
  END xc
  PIN xt
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.22 0 0.35 0.84 ;
    END
  END xt
END zapla_and_0

MACRO zapla_and_x
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN zapla_and_x 0 0 ;
  SIZE 1.11 BY 0.84 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.34 1.11 0.5 ;
    END
  END a
  PIN xc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.76 0 0.89 0.84 ;
    END
  END xc
  PIN xt
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.22 0 0.35 0.84 ;
    END
  END xt
END zapla_and_x

MACRO zapla_or_1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN zapla_or_1 0 0 ;
  SIZE 0.72 BY 0.84 ;
  SYMMETRY X Y ;
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.28 0 0.44 0.84 ;
    END
  END b
  PIN c
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0 0.49 0.72 0.62 ;
    END
  END c
END zapla_or_1

MACRO zapla_or_0
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN zapla_or_0 0 0 ;
  SIZE 0.72 BY 0.84 ;
  SYMMETRY X Y ;
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.28 0 0.44 0.84 ;
    END
  END b
  PIN c
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0 0.49 0.72 0.62 ;
    END
  END c
END zapla_or_0

MACRO zapla_drv
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN zapla_drv 0 0 ;
  SIZE 17.16 BY 1.68 ;
  SYMMETRY X ;
  PIN A0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.34 0.3 0.5 ;
    END
  END A0
  PIN A1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0 1.18 0.3 1.34 ;
    END
  END A1
  PIN C0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.86 0.475 17.16 0.635 ;
    END
  END C0
  PIN C1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.86 1.045 17.16 1.205 ;
    END
  END C1
  PIN CLK
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.22 0 0.35 1.68 ;
        RECT 5.71 0 5.84 1.68 ;
        RECT 10.77 0 10.9 1.68 ;
    END
  END CLK
  PIN CLKD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 1.24 0 1.37 1.68 ;
        RECT 5.14 0 5.27 1.68 ;
        RECT 11.34 0 11.47 1.68 ;
        RECT 15.24 0 15.37 1.68 ;
    END
  END CLKD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 5.39 0 5.59 1.68 ;
        RECT 7.29 0 7.49 1.68 ;
        RECT 9.12 0 9.32 1.68 ;
        RECT 11.02 0 11.22 1.68 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 1.49 0 1.69 1.68 ;
        RECT 3.08 0 3.28 1.68 ;
        RECT 13.33 0 13.53 1.68 ;
        RECT 14.92 0 15.12 1.68 ;
    END
  END VSS
  OBS
    LAYER GatPoly ;
      RECT 1.81 0.03 2.11 0.33 ;
      RECT 1.81 0.33 1.94 0.98 ;
      RECT 2.66 0.03 2.96 0.33 ;
      RECT 2.83 0.33 2.96 0.98 ;
      RECT 3.4 0.22 3.53 0.97 ;
      RECT 3.4 0.97 3.74 1.27 ;
      RECT 4.66 0.03 4.96 0.33 ;
      RECT 4.83 0.33 4.96 1.08 ;
      RECT 6.02 0.22 6.15 1.3 ;
      RECT 6.02 1.3 6.32 1.6 ;
      RECT 6.87 0.03 7.17 0.33 ;
      RECT 7.04 0.33 7.17 0.98 ;
      RECT 7.61 0.22 7.74 1.22 ;
      RECT 7.61 1.22 7.95 1.52 ;
      RECT 8.66 1.22 9 1.52 ;
      RECT 8.87 0.22 9 1.22 ;
      RECT 9.44 0.03 9.74 0.33 ;
      RECT 9.44 0.33 9.57 0.98 ;
      RECT 10.29 1.3 10.59 1.6 ;
      RECT 10.46 0.22 10.59 1.3 ;
      RECT 11.65 0.03 11.95 0.33 ;
      RECT 11.65 0.33 11.78 1.08 ;
      RECT 12.87 0.97 13.21 1.27 ;
      RECT 13.08 0.22 13.21 0.97 ;
      RECT 13.65 0.03 13.95 0.33 ;
      RECT 13.65 0.33 13.78 0.98 ;
      RECT 14.5 0.03 14.8 0.33 ;
      RECT 14.67 0.33 14.8 0.98 ;
    LAYER Metal1 ;
      RECT 0.3 0.34 0.46 0.5 ;
      RECT 0.3 1.18 0.385 1.34 ;
      RECT 0.385 1.11 0.695 1.41 ;
      RECT 0.46 0.1 7.15 0.26 ;
      RECT 0.46 0.26 0.62 0.55 ;
      RECT 0.945 0.465 1.155 0.895 ;
      RECT 1.485 0.48 1.695 0.91 ;
      RECT 2.025 0.465 2.235 0.895 ;
      RECT 2.535 0.465 2.745 0.895 ;
      RECT 3.075 0.48 3.285 0.91 ;
      RECT 3.485 0.975 3.695 1.405 ;
      RECT 3.59 0.44 3.85 0.79 ;
      RECT 4.535 0.445 4.745 0.875 ;
      RECT 5.385 0.53 5.595 0.96 ;
      RECT 6.015 1.3 6.325 1.6 ;
      RECT 6.26 0.26 6.42 1.08 ;
      RECT 6.745 0.465 6.955 0.895 ;
      RECT 7.285 0.48 7.495 0.91 ;
      RECT 7.645 1.22 7.955 1.52 ;
      RECT 7.825 0.37 8.035 1.04 ;
      RECT 8.575 0.37 8.785 1.04 ;
      RECT 8.655 1.22 8.965 1.52 ;
      RECT 9.115 0.48 9.325 0.91 ;
      RECT 9.46 0.1 16.325 0.26 ;
      RECT 9.655 0.465 9.865 0.895 ;
      RECT 10.19 0.26 10.35 1.08 ;
      RECT 10.285 1.3 10.595 1.6 ;
      RECT 11.015 0.53 11.225 0.96 ;
      RECT 11.865 0.445 12.075 0.875 ;
      RECT 12.76 0.44 13.02 0.79 ;
      RECT 12.915 0.975 13.125 1.405 ;
      RECT 13.325 0.48 13.535 0.91 ;
      RECT 13.865 0.465 14.075 0.895 ;
      RECT 14.375 0.465 14.585 0.895 ;
      RECT 14.915 0.48 15.125 0.91 ;
      RECT 15.455 0.465 15.665 0.895 ;
      RECT 15.915 1.02 17.16 1.045 ;
      RECT 15.915 1.045 16.86 1.205 ;
      RECT 15.915 1.205 17.16 1.23 ;
      RECT 16.325 0.075 16.615 0.285 ;
      RECT 16.805 0.055 16.86 0.635 ;
      RECT 16.86 0.055 17.015 0.475 ;
    LAYER Metal2 ;
      RECT 0.42 0.955 0.66 1.565 ;
      RECT 0.95 0.18 1.15 0.905 ;
      RECT 2.03 0.18 2.23 0.905 ;
      RECT 2.54 0.465 2.74 1.465 ;
      RECT 3.49 0.975 3.99 1.465 ;
      RECT 3.62 0.035 3.82 0.76 ;
      RECT 4.39 0.515 4.89 0.905 ;
      RECT 6.07 0.615 6.27 1.595 ;
      RECT 6.75 0.465 6.95 1.465 ;
      RECT 7.7 1.175 8.2 1.515 ;
      RECT 7.83 0.055 8.03 0.78 ;
      RECT 8.41 1.175 8.91 1.515 ;
      RECT 8.58 0.055 8.78 0.78 ;
      RECT 9.66 0.465 9.86 1.465 ;
      RECT 10.34 0.615 10.54 1.595 ;
      RECT 11.72 0.515 12.22 0.905 ;
      RECT 12.62 0.975 13.12 1.465 ;
      RECT 12.79 0.035 12.99 0.76 ;
      RECT 13.87 0.465 14.07 1.465 ;
      RECT 14.38 0.18 14.58 0.905 ;
      RECT 15.46 0.18 15.66 0.905 ;
      RECT 15.96 0.055 16.16 1.27 ;
      RECT 16.37 0.035 16.57 1.405 ;
      RECT 16.79 -0.105 17.03 0.505 ;
    LAYER Metal3 ;
      RECT 0.42 0.955 0.66 1.565 ;
      RECT 0.905 0.66 6.315 0.86 ;
      RECT 2.495 1.22 7.945 1.42 ;
      RECT 3.575 0.1 8.075 0.3 ;
      RECT 8.535 0.1 16.205 0.3 ;
      RECT 8.665 1.22 14.115 1.42 ;
      RECT 10.295 0.66 15.705 0.86 ;
      RECT 16.165 1.14 16.775 1.38 ;
      RECT 16.605 0.08 17.215 0.32 ;
    LAYER Metal4 ;
      RECT 0.395 1.16 16.615 1.36 ;
      RECT 7.785 0.1 17.055 0.3 ;
  END
END zapla_drv

MACRO zapla_drv_1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN zapla_drv_1 0 0 ;
  SIZE 17.16 BY 1.68 ;
  SYMMETRY X ;
  PIN A0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.34 0.3 0.5 ;
    END
  END A0
  PIN C0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.86 0.475 17.16 0.635 ;
    END
  END C0
  PIN CLK
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.22 0 0.35 1.68 ;
        RECT 5.71 0 5.84 1.68 ;
    END
  END CLK
  PIN CLKD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 1.24 0 1.37 1.68 ;
        RECT 5.14 0 5.27 1.68 ;
    END
  END CLKD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 5.39 0 5.59 1.68 ;
        RECT 7.29 0 7.49 1.68 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 1.49 0 1.69 1.68 ;
        RECT 3.08 0 3.28 1.68 ;
    END
  END VSS
  OBS
    LAYER GatPoly ;
      RECT 1.81 0.03 2.11 0.33 ;
      RECT 1.81 0.33 1.94 0.98 ;
      RECT 2.66 0.03 2.96 0.33 ;
      RECT 2.83 0.33 2.96 0.98 ;
      RECT 3.4 0.22 3.53 0.97 ;
      RECT 3.4 0.97 3.74 1.27 ;
      RECT 4.66 0.03 4.96 0.33 ;
      RECT 4.83 0.33 4.96 1.08 ;
      RECT 6.02 0.22 6.15 1.3 ;
      RECT 6.02 1.3 6.32 1.6 ;
      RECT 6.87 0.03 7.17 0.33 ;
      RECT 7.04 0.33 7.17 0.98 ;
      RECT 7.61 0.22 7.74 1.22 ;
      RECT 7.61 1.22 7.95 1.52 ;
    LAYER Metal1 ;
      RECT 0.3 0.34 0.46 0.5 ;
      RECT 0.46 0.1 7.15 0.26 ;
      RECT 0.46 0.26 0.62 0.55 ;
      RECT 0.945 0.465 1.155 0.895 ;
      RECT 1.485 0.48 1.695 0.91 ;
      RECT 2.025 0.465 2.235 0.895 ;
      RECT 2.535 0.465 2.745 0.895 ;
      RECT 3.075 0.48 3.285 0.91 ;
      RECT 3.485 0.975 3.695 1.405 ;
      RECT 3.59 0.44 3.85 0.79 ;
      RECT 4.535 0.445 4.745 0.875 ;
      RECT 5.385 0.53 5.595 0.96 ;
      RECT 6.015 1.3 6.325 1.6 ;
      RECT 6.26 0.26 6.42 1.08 ;
      RECT 6.745 0.465 6.955 0.895 ;
      RECT 7.285 0.48 7.495 0.91 ;
      RECT 7.645 1.22 7.955 1.52 ;
      RECT 7.825 0.37 8.035 1.04 ;
      RECT 16.805 0.055 16.86 0.635 ;
      RECT 16.86 0.055 17.015 0.475 ;
    LAYER Metal2 ;
      RECT 0.95 0.18 1.15 0.905 ;
      RECT 2.03 0.18 2.23 0.905 ;
      RECT 2.54 0.465 2.74 1.465 ;
      RECT 3.49 0.975 3.99 1.465 ;
      RECT 3.62 0.035 3.82 0.76 ;
      RECT 4.39 0.515 4.89 0.905 ;
      RECT 6.07 0.615 6.27 1.595 ;
      RECT 6.75 0.465 6.95 1.465 ;
      RECT 7.7 1.175 8.2 1.515 ;
      RECT 7.83 0.055 8.03 0.78 ;
      RECT 16.79 -0.105 17.03 0.505 ;
    LAYER Metal3 ;
      RECT 0.905 0.66 6.315 0.86 ;
      RECT 2.495 1.22 7.945 1.42 ;
      RECT 3.575 0.1 8.075 0.3 ;
      RECT 16.605 0.08 17.215 0.32 ;
    LAYER Metal4 ;
      RECT 7.785 0.1 17.055 0.3 ;
  END
END zapla_drv_1

MACRO zapla_drv_blair
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN zapla_drv_blair 0 0 ;
  SIZE 11.66 BY 1.68 ;
  SYMMETRY X ;
  PIN A0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.34 0.3 0.5 ;
    END
  END A0
  PIN A1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0 1.18 0.3 1.34 ;
    END
  END A1
  PIN C0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.36 0.475 11.66 0.635 ;
    END
  END C0
  PIN C1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.36 1.045 11.66 1.205 ;
    END
  END C1
  PIN CLK
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.22 0 0.35 1.68 ;
        RECT 3.27 0 3.4 1.68 ;
        RECT 7.71 0 7.84 1.68 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 2.95 0 3.15 1.68 ;
        RECT 4.54 0 4.74 1.68 ;
        RECT 6.37 0 6.57 1.68 ;
        RECT 7.96 0 8.16 1.68 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 1.49 0 1.69 1.68 ;
        RECT 9.42 0 9.62 1.68 ;
    END
  END VSS
  OBS
    LAYER GatPoly ;
      RECT 1.07 0.03 1.37 0.33 ;
      RECT 1.24 0.33 1.37 0.98 ;
      RECT 1.81 0.22 1.94 0.97 ;
      RECT 1.81 0.97 2.15 1.27 ;
      RECT 4.12 0.03 4.42 0.33 ;
      RECT 4.29 0.33 4.42 0.98 ;
      RECT 4.86 0.22 4.99 1.22 ;
      RECT 4.86 1.22 5.2 1.52 ;
      RECT 5.91 1.22 6.25 1.52 ;
      RECT 6.12 0.22 6.25 1.22 ;
      RECT 6.69 0.03 6.99 0.33 ;
      RECT 6.69 0.33 6.82 0.98 ;
      RECT 8.96 0.97 9.3 1.27 ;
      RECT 9.17 0.22 9.3 0.97 ;
      RECT 9.74 0.03 10.04 0.33 ;
      RECT 9.74 0.33 9.87 0.98 ;
    LAYER Metal1 ;
      RECT 0.3 0.34 0.46 0.5 ;
      RECT 0.3 1.18 0.385 1.34 ;
      RECT 0.385 1.11 0.695 1.41 ;
      RECT 0.46 0.1 4.4 0.26 ;
      RECT 0.46 0.26 0.62 0.55 ;
      RECT 0.945 0.465 1.155 0.895 ;
      RECT 1.485 0.48 1.695 0.91 ;
      RECT 1.895 0.975 2.105 1.405 ;
      RECT 2 0.44 2.26 0.79 ;
      RECT 2.945 0.48 3.155 0.91 ;
      RECT 3.51 0.26 3.67 0.74 ;
      RECT 3.995 0.465 4.205 0.895 ;
      RECT 4.535 0.48 4.745 0.91 ;
      RECT 4.895 1.22 5.205 1.52 ;
      RECT 5.075 0.37 5.285 1.04 ;
      RECT 5.825 0.37 6.035 1.04 ;
      RECT 5.905 1.22 6.215 1.52 ;
      RECT 6.365 0.48 6.575 0.91 ;
      RECT 6.71 0.1 10.825 0.26 ;
      RECT 6.905 0.465 7.115 0.895 ;
      RECT 7.44 0.26 7.6 0.74 ;
      RECT 7.955 0.48 8.165 0.91 ;
      RECT 8.85 0.44 9.11 0.79 ;
      RECT 9.005 0.975 9.215 1.405 ;
      RECT 9.415 0.48 9.625 0.91 ;
      RECT 9.955 0.465 10.165 0.895 ;
      RECT 10.415 1.02 11.66 1.045 ;
      RECT 10.415 1.045 11.36 1.205 ;
      RECT 10.415 1.205 11.66 1.23 ;
      RECT 10.825 0.075 11.115 0.285 ;
      RECT 11.305 0.055 11.36 0.635 ;
      RECT 11.36 0.055 11.515 0.475 ;
    LAYER Metal2 ;
      RECT 0.42 0.955 0.66 1.565 ;
      RECT 0.95 0.465 1.15 1.465 ;
      RECT 1.9 0.975 2.4 1.465 ;
      RECT 2.03 0.035 2.23 0.76 ;
      RECT 4 0.465 4.2 1.465 ;
      RECT 4.95 1.175 5.45 1.515 ;
      RECT 5.08 0.055 5.28 0.78 ;
      RECT 5.66 1.175 6.16 1.515 ;
      RECT 5.83 0.055 6.03 0.78 ;
      RECT 6.91 0.465 7.11 1.465 ;
      RECT 8.71 0.975 9.21 1.465 ;
      RECT 8.88 0.035 9.08 0.76 ;
      RECT 9.96 0.465 10.16 1.465 ;
      RECT 10.46 0.055 10.66 1.27 ;
      RECT 10.87 0.035 11.07 1.405 ;
      RECT 11.29 -0.105 11.53 0.505 ;
    LAYER Metal3 ;
      RECT 0.42 0.955 0.66 1.565 ;
      RECT 0.905 1.22 5.195 1.42 ;
      RECT 1.985 0.1 5.325 0.3 ;
      RECT 5.785 0.1 10.705 0.3 ;
      RECT 5.915 1.22 10.205 1.42 ;
      RECT 10.665 1.14 11.275 1.38 ;
      RECT 11.105 0.08 11.715 0.32 ;
    LAYER Metal4 ;
      RECT 0.395 1.16 11.115 1.36 ;
      RECT 5.035 0.1 11.555 0.3 ;
  END
END zapla_drv_blair

MACRO zapla_drv_blair_1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN zapla_drv_blair_1 0 0 ;
  SIZE 11.66 BY 1.68 ;
  SYMMETRY X ;
  PIN A0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.34 0.3 0.5 ;
    END
  END A0
  PIN C0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.36 0.475 11.66 0.635 ;
    END
  END C0
  PIN CLK
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.22 0 0.35 1.68 ;
        RECT 3.27 0 3.4 1.68 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 2.95 0 3.15 1.68 ;
        RECT 4.54 0 4.74 1.68 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 1.49 0 1.69 1.68 ;
    END
  END VSS
  OBS
    LAYER GatPoly ;
      RECT 1.07 0.03 1.37 0.33 ;
      RECT 1.24 0.33 1.37 0.98 ;
      RECT 1.81 0.22 1.94 0.97 ;
      RECT 1.81 0.97 2.15 1.27 ;
      RECT 4.12 0.03 4.42 0.33 ;
      RECT 4.29 0.33 4.42 0.98 ;
      RECT 4.86 0.22 4.99 1.22 ;
      RECT 4.86 1.22 5.2 1.52 ;
    LAYER Metal1 ;
      RECT 0.3 0.34 0.46 0.5 ;
      RECT 0.46 0.1 4.4 0.26 ;
      RECT 0.46 0.26 0.62 0.55 ;
      RECT 0.945 0.465 1.155 0.895 ;
      RECT 1.485 0.48 1.695 0.91 ;
      RECT 1.895 0.975 2.105 1.405 ;
      RECT 2 0.44 2.26 0.79 ;
      RECT 2.945 0.48 3.155 0.91 ;
      RECT 3.51 0.26 3.67 0.74 ;
      RECT 3.995 0.465 4.205 0.895 ;
      RECT 4.535 0.48 4.745 0.91 ;
      RECT 4.895 1.22 5.205 1.52 ;
      RECT 5.075 0.37 5.285 1.04 ;
      RECT 11.305 0.055 11.36 0.635 ;
      RECT 11.36 0.055 11.515 0.475 ;
    LAYER Metal2 ;
      RECT 0.95 0.465 1.15 1.465 ;
      RECT 1.9 0.975 2.4 1.465 ;
      RECT 2.03 0.035 2.23 0.76 ;
      RECT 4 0.465 4.2 1.465 ;
      RECT 4.95 1.175 5.45 1.515 ;
      RECT 5.08 0.055 5.28 0.78 ;
      RECT 11.29 -0.105 11.53 0.505 ;
    LAYER Metal3 ;
      RECT 0.905 1.22 5.195 1.42 ;
      RECT 1.985 0.1 5.325 0.3 ;
      RECT 11.105 0.08 11.715 0.32 ;
    LAYER Metal4 ;
      RECT 5.035 0.1 11.555 0.3 ;
  END
END zapla_drv_blair_1

END LIBRARY
