# slice, a hand-written macro whose buses and supplies tie by abutment
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO slice
  CLASS BLOCK ;
  FOREIGN slice ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 8.000 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.200 1.000 0.500 ;
        RECT 9.000 0.200 10.000 0.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.500 10.000 7.800 ;
    END
  END VSS
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.000 7.200 4.260 8.000 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.000 7.200 5.260 8.000 ;
    END
  END INN
  PIN IB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 5.000 10.000 5.400 ;
    END
  END IB
  PIN IX
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 4.000 10.000 4.400 ;
    END
  END IX
  PIN IOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 3.000 10.000 3.400 ;
    END
  END IOUT
  OBS
      LAYER met1 ;
        RECT 1.000 1.000 9.000 7.000 ;
      LAYER met2 ;
        RECT 2.000 1.000 8.000 7.000 ;
  END
END slice
END LIBRARY
