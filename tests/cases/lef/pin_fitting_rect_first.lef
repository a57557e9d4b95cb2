VERSION 5.7 ;
MACRO sarail__case_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.425 1.445 0.595 1.615 ;
        RECT 0.430 1.445 0.600 1.615 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
END sarail__case_1
END LIBRARY
