# sarail__th44_1 abstract, written by Magic's lef write through python -m sarail.layout.lef, which drops NOWIREEXTENSIONATPIN; do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sarail__th44_1
  CLASS CORE ;
  FOREIGN sarail__th44_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.297000 ;
    PORT
      LAYER li1 ;
        RECT 1.435 1.445 1.765 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.297000 ;
    PORT
      LAYER li1 ;
        RECT 0.805 1.105 2.395 1.275 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.297000 ;
    PORT
      LAYER li1 ;
        RECT 0.405 1.795 2.795 1.965 ;
        RECT 0.405 1.615 0.575 1.795 ;
        RECT 2.625 1.615 2.795 1.795 ;
        RECT 0.325 1.445 0.655 1.615 ;
        RECT 2.545 1.445 2.875 1.615 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.297000 ;
    PORT
      LAYER li1 ;
        RECT 3.025 1.105 4.315 1.275 ;
    END
  END D
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.148500 ;
    ANTENNADIFFAREA 0.267300 ;
    PORT
      LAYER li1 ;
        RECT 4.695 2.135 4.865 2.465 ;
        RECT 3.505 1.445 3.835 1.615 ;
        RECT 4.695 0.255 4.865 0.585 ;
      LAYER met1 ;
        RECT 4.635 1.940 4.925 2.340 ;
        RECT 3.525 1.800 4.925 1.940 ;
        RECT 3.525 1.415 3.815 1.800 ;
        RECT 4.635 0.380 4.925 1.800 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.645 0.085 0.815 0.585 ;
        RECT 1.515 0.085 1.685 0.585 ;
        RECT 4.275 0.085 4.445 0.585 ;
        RECT 5.115 0.085 5.285 0.585 ;
        RECT 0.000 -0.085 5.520 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.005 0.165 5.475 0.785 ;
        RECT 0.145 -0.085 0.315 0.165 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.710 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 5.520 2.805 ;
        RECT 0.645 2.135 0.815 2.635 ;
        RECT 1.515 2.135 1.685 2.635 ;
        RECT 4.275 2.135 4.445 2.635 ;
        RECT 5.115 2.135 5.285 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 5.520 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.195 2.135 0.365 2.465 ;
        RECT 1.095 2.135 1.265 2.465 ;
        RECT 3.345 1.965 3.515 2.465 ;
        RECT 3.825 2.135 3.995 2.465 ;
        RECT 3.345 1.795 5.075 1.965 ;
        RECT 4.905 1.615 5.075 1.795 ;
        RECT 4.825 1.445 5.155 1.615 ;
        RECT 4.905 0.925 5.075 1.445 ;
        RECT 3.345 0.755 5.075 0.925 ;
        RECT 0.195 0.255 0.365 0.585 ;
        RECT 1.095 0.255 1.265 0.585 ;
        RECT 3.345 0.255 3.515 0.755 ;
        RECT 3.825 0.255 3.995 0.585 ;
      LAYER met1 ;
        RECT 0.135 2.110 4.055 2.340 ;
        RECT 0.135 0.380 4.055 0.610 ;
  END
END sarail__th44_1
END LIBRARY

