VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap
  CLASS CORE WELLTAP ;
  FOREIGN tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 6.720 ;
  SYMMETRY Y ;
  SITE mostrand_hv ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.480 1.920 6.960 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.530 1.920 1.830 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VSS
END tap

MACRO fill
  CLASS CORE SPACER ;
  FOREIGN fill ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 6.720 ;
  SYMMETRY Y ;
  SITE mostrand_hv ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.480 0.480 6.960 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.530 0.480 1.830 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VSS
END fill

MACRO inv_x1
  CLASS CORE ;
  FOREIGN inv_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 6.720 ;
  SYMMETRY Y ;
  SITE mostrand_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.900000 ;
    PORT
      LAYER GatPoly ;
        RECT 0.790 6.090 1.240 6.270 ;
        RECT 0.790 1.550 1.240 4.890 ;
        RECT 0.790 0.570 1.240 0.750 ;
      LAYER Metal1 ;
        RECT 0.815 2.300 1.105 3.900 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.680000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 0.750 1.585 6.090 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.480 1.920 6.960 ;
        RECT 0.520 6.020 0.680 6.480 ;
        RECT 0.470 4.960 0.730 6.020 ;
        RECT 0.520 4.890 0.680 4.960 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.530 1.920 1.830 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.520 1.480 0.680 1.550 ;
        RECT 0.470 0.820 0.730 1.480 ;
        RECT 0.520 0.240 0.680 0.820 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VSS
END inv_x1

END LIBRARY
