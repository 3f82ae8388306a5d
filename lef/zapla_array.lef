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

END LIBRARY
