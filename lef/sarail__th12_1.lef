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
    ANTENNAGATEAREA 0.136500 ;
    PORT
      LAYER li1 ;
        RECT 0.745 1.105 1.075 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.136500 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.105 0.445 1.275 ;
    END
  END B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.453600 ;
    PORT
      LAYER li1 ;
        RECT 1.665 2.135 2.045 2.465 ;
        RECT 1.875 1.955 2.045 2.135 ;
        RECT 1.785 1.785 2.045 1.955 ;
        RECT 1.875 0.585 2.045 1.785 ;
        RECT 1.665 0.255 2.045 0.585 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.085 0.365 0.585 ;
        RECT 1.245 0.085 1.415 0.585 ;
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
        RECT 1.085 0.835 2.025 1.015 ;
        RECT 0.005 0.105 2.025 0.835 ;
        RECT 0.145 -0.085 0.315 0.105 ;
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
        RECT 1.245 2.135 1.415 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.195 1.615 0.365 2.465 ;
        RECT 0.195 1.445 1.415 1.615 ;
        RECT 1.245 1.275 1.415 1.445 ;
        RECT 1.245 1.105 1.705 1.275 ;
        RECT 1.245 0.935 1.415 1.105 ;
        RECT 0.615 0.765 1.415 0.935 ;
        RECT 0.615 0.255 0.785 0.765 ;
  END
END sarail__th12_1
END LIBRARY

