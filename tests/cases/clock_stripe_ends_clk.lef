# A cfgbit LEF that offers its CLK pin at the stripe's ends, with OBS between, for the CLK stripe study's tests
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
      RECT 0.960 0.355 30.240 0.555 ;
  END
END cfgbit
END LIBRARY
