# sarail__th22d_1 abstract, written by Magic's lef write through python -m sarail.layout.lef, which drops NOWIREEXTENSIONATPIN; do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sarail__th22d_1
  CLASS CORE ;
  FOREIGN sarail__th22d_1 ;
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
        RECT 1.785 1.445 2.190 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER li1 ;
        RECT 1.020 1.105 3.450 1.275 ;
    END
  END B
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.220500 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.105 0.445 1.275 ;
    END
  END RST
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300000 ;
    ANTENNADIFFAREA 0.462000 ;
    PORT
      LAYER li1 ;
        RECT 3.890 1.615 4.060 2.465 ;
        RECT 2.490 1.445 4.480 1.615 ;
        RECT 4.310 0.585 4.480 1.445 ;
        RECT 3.890 0.255 4.480 0.585 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.085 0.365 0.585 ;
        RECT 1.730 0.085 1.900 0.585 ;
        RECT 3.410 0.085 3.580 0.585 ;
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
        RECT 3.310 0.865 4.250 1.045 ;
        RECT 0.005 0.105 4.250 0.865 ;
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
        RECT 1.730 2.135 1.900 2.635 ;
        RECT 3.410 2.135 3.580 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.195 1.955 0.365 2.465 ;
        RECT 0.615 2.135 1.480 2.465 ;
        RECT 1.310 1.955 1.480 2.135 ;
        RECT 2.150 2.135 2.740 2.465 ;
        RECT 2.150 1.955 2.320 2.135 ;
        RECT 0.195 1.785 0.575 1.955 ;
        RECT 1.310 1.785 2.320 1.955 ;
        RECT 0.405 1.615 0.575 1.785 ;
        RECT 0.405 1.445 0.785 1.615 ;
        RECT 0.615 0.935 0.785 1.445 ;
        RECT 3.810 1.105 4.140 1.275 ;
        RECT 3.890 0.935 4.060 1.105 ;
        RECT 0.615 0.765 4.060 0.935 ;
        RECT 0.615 0.255 0.785 0.765 ;
        RECT 2.570 0.255 2.740 0.765 ;
  END
END sarail__th22d_1
END LIBRARY

