# A cfgbit LEF whose CLK stripe has a gap in its OBS between the pin ends, for the CLK stripe study's tests
VERSION 5.8 ;
MACRO cfgbit
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 31.200 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.355 0.960 0.555 ;
        RECT 30.240 0.355 31.200 0.555 ;
    END
  END CLK
  OBS
    LAYER Metal3 ;
      RECT 0.000 0.765 31.200 0.965 ;
      RECT 0.960 0.355 20.000 0.555 ;
      RECT 20.480 0.355 30.240 0.555 ;
  END
END cfgbit
END LIBRARY
