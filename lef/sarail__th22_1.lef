# sarail__th22_1 abstract, written by Magic's lef write through python -m sarail.layout.lef, which drops NOWIREEXTENSIONATPIN; do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sarail__th22_1
  CLASS CORE ;
  FOREIGN sarail__th22_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER li1 ;
        RECT 1.375 1.445 1.705 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER li1 ;
        RECT 0.535 1.105 2.965 1.275 ;
    END
  END B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300000 ;
    ANTENNADIFFAREA 0.462000 ;
    PORT
      LAYER li1 ;
        RECT 3.410 1.615 3.580 2.465 ;
        RECT 2.005 1.445 4.000 1.615 ;
        RECT 3.830 0.935 4.000 1.445 ;
        RECT 3.620 0.765 4.000 0.935 ;
        RECT 3.620 0.585 3.790 0.765 ;
        RECT 3.410 0.255 3.790 0.585 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.245 0.085 1.415 0.585 ;
        RECT 2.990 0.085 3.160 0.585 ;
        RECT 0.000 -0.085 4.140 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 2.830 0.865 3.770 1.045 ;
        RECT 0.005 0.105 3.770 0.865 ;
        RECT 0.145 -0.085 0.315 0.105 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.330 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 4.140 2.805 ;
        RECT 1.245 2.135 1.415 2.635 ;
        RECT 2.990 2.135 3.160 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 4.140 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.195 1.955 0.365 2.465 ;
        RECT 2.085 1.955 2.255 2.465 ;
        RECT 0.195 1.785 2.255 1.955 ;
        RECT 0.195 0.935 0.365 1.785 ;
        RECT 3.200 1.105 3.660 1.275 ;
        RECT 3.200 0.935 3.370 1.105 ;
        RECT 0.195 0.765 3.370 0.935 ;
        RECT 0.195 0.255 0.365 0.765 ;
        RECT 2.085 0.255 2.255 0.765 ;
  END
END sarail__th22_1
END LIBRARY

