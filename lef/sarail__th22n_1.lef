# sarail__th22n_1 abstract, written by Magic's lef write through python -m sarail.layout.lef, which drops NOWIREEXTENSIONATPIN; do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sarail__th22n_1
  CLASS CORE ;
  FOREIGN sarail__th22n_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER li1 ;
        RECT 1.375 1.105 1.705 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER li1 ;
        RECT 0.535 1.445 2.965 1.615 ;
    END
  END B
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.220500 ;
    PORT
      LAYER li1 ;
        RECT 3.485 1.105 3.825 1.275 ;
    END
  END RST
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300000 ;
    ANTENNADIFFAREA 0.556600 ;
    PORT
      LAYER li1 ;
        RECT 4.205 2.135 4.585 2.465 ;
        RECT 4.415 1.615 4.585 2.135 ;
        RECT 4.415 1.445 4.795 1.615 ;
        RECT 2.005 1.105 2.675 1.275 ;
        RECT 2.505 0.935 2.675 1.105 ;
        RECT 4.625 0.935 4.795 1.445 ;
        RECT 2.505 0.765 4.795 0.935 ;
        RECT 3.785 0.255 3.955 0.765 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.245 0.085 1.415 0.585 ;
        RECT 2.925 0.085 3.095 0.585 ;
        RECT 4.205 0.085 4.375 0.585 ;
        RECT 0.000 -0.085 5.060 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 3.625 0.865 4.565 1.045 ;
        RECT 0.005 0.105 4.565 0.865 ;
        RECT 0.145 -0.085 0.315 0.105 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.250 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 5.060 2.805 ;
        RECT 1.245 2.135 1.415 2.635 ;
        RECT 2.925 2.135 3.095 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.195 1.955 0.365 2.465 ;
        RECT 2.085 1.955 2.255 2.465 ;
        RECT 0.195 1.785 3.955 1.955 ;
        RECT 0.195 0.935 0.365 1.785 ;
        RECT 3.785 1.615 3.955 1.785 ;
        RECT 3.785 1.445 4.165 1.615 ;
        RECT 3.995 1.275 4.165 1.445 ;
        RECT 3.995 1.105 4.455 1.275 ;
        RECT 0.195 0.765 1.835 0.935 ;
        RECT 0.195 0.255 0.365 0.765 ;
        RECT 1.665 0.585 1.835 0.765 ;
        RECT 1.665 0.255 2.255 0.585 ;
  END
END sarail__th22n_1
END LIBRARY

