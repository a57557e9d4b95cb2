# sarail__th22_2 abstract, written by Magic's lef write through python -m sarail.layout.lef, which drops NOWIREEXTENSIONATPIN; do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sarail__th22_2
  CLASS CORE ;
  FOREIGN sarail__th22_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER li1 ;
        RECT 1.520 1.445 3.450 1.615 ;
        RECT 1.520 1.275 1.690 1.445 ;
        RECT 1.230 1.105 1.690 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER li1 ;
        RECT 2.490 1.105 4.080 1.275 ;
    END
  END B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300000 ;
    ANTENNADIFFAREA 0.437400 ;
    PORT
      LAYER li1 ;
        RECT 0.615 1.955 0.785 2.465 ;
        RECT 0.195 1.785 0.785 1.955 ;
        RECT 0.195 0.935 0.365 1.785 ;
        RECT 1.860 1.105 2.190 1.275 ;
        RECT 1.940 0.935 2.110 1.105 ;
        RECT 0.195 0.765 2.110 0.935 ;
        RECT 0.615 0.255 0.785 0.765 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.085 0.365 0.585 ;
        RECT 1.035 0.085 1.205 0.585 ;
        RECT 2.780 0.085 2.950 0.585 ;
        RECT 0.000 -0.085 4.600 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.005 0.865 1.365 1.015 ;
        RECT 0.005 0.105 4.190 0.865 ;
        RECT 0.145 -0.085 0.315 0.105 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.790 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 4.600 2.805 ;
        RECT 0.195 2.135 0.365 2.635 ;
        RECT 1.035 2.135 1.205 2.635 ;
        RECT 2.780 2.135 2.950 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 4.600 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 1.940 1.955 2.110 2.465 ;
        RECT 3.830 1.955 4.000 2.465 ;
        RECT 1.035 1.785 4.420 1.955 ;
        RECT 1.035 1.615 1.205 1.785 ;
        RECT 0.615 1.445 1.205 1.615 ;
        RECT 0.615 1.275 0.785 1.445 ;
        RECT 0.535 1.105 0.865 1.275 ;
        RECT 4.250 0.935 4.420 1.785 ;
        RECT 2.360 0.765 4.420 0.935 ;
        RECT 2.360 0.585 2.530 0.765 ;
        RECT 1.940 0.255 2.530 0.585 ;
        RECT 3.830 0.255 4.000 0.765 ;
  END
END sarail__th22_2
END LIBRARY

