# sarail__th12_1 abstract, written by Magic's lef write through python -m sarail.layout.lef, which drops NOWIREEXTENSIONATPIN; do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sarail__th12_1
  CLASS CORE ;
  FOREIGN sarail__th12_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.148500 ;
    PORT
      LAYER li1 ;
        RECT 0.765 1.445 1.135 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.148500 ;
    PORT
      LAYER li1 ;
        RECT 0.325 1.105 0.655 1.275 ;
    END
  END B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.267300 ;
    PORT
      LAYER li1 ;
        RECT 1.515 2.135 1.685 2.465 ;
        RECT 1.515 0.255 1.685 0.585 ;
      LAYER met1 ;
        RECT 1.455 0.380 1.745 2.340 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.085 0.365 0.585 ;
        RECT 1.095 0.085 1.265 0.585 ;
        RECT 1.935 0.085 2.105 0.585 ;
        RECT 0.000 -0.085 2.300 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.005 0.165 2.295 0.785 ;
        RECT 0.145 -0.085 0.315 0.165 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 1.095 2.135 1.265 2.635 ;
        RECT 1.935 2.135 2.105 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.195 1.965 0.365 2.465 ;
        RECT 0.195 1.795 1.895 1.965 ;
        RECT 1.725 1.615 1.895 1.795 ;
        RECT 1.645 1.445 1.975 1.615 ;
        RECT 1.725 0.925 1.895 1.445 ;
        RECT 0.645 0.755 1.895 0.925 ;
        RECT 0.645 0.255 0.815 0.755 ;
  END
END sarail__th12_1
END LIBRARY

