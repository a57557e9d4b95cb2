# sarail__thand0_1 abstract, written by Magic's lef write through python -m sarail.layout.lef, which drops NOWIREEXTENSIONATPIN; do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sarail__thand0_1
  CLASS CORE ;
  FOREIGN sarail__thand0_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 4.735 1.105 5.065 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 1.375 1.445 1.705 1.615 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    PORT
      LAYER li1 ;
        RECT 3.055 1.445 3.385 1.615 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    PORT
      LAYER li1 ;
        RECT 0.325 1.445 0.655 1.615 ;
    END
  END D
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    ANTENNADIFFAREA 0.453600 ;
    PORT
      LAYER li1 ;
        RECT 6.285 1.955 6.455 2.465 ;
        RECT 2.505 1.785 3.725 1.955 ;
        RECT 6.285 1.785 6.665 1.955 ;
        RECT 2.505 1.615 2.675 1.785 ;
        RECT 3.555 1.615 3.725 1.785 ;
        RECT 2.425 1.445 2.755 1.615 ;
        RECT 3.555 1.445 5.405 1.615 ;
        RECT 5.235 1.275 5.405 1.445 ;
        RECT 5.235 1.105 5.825 1.275 ;
        RECT 6.495 0.585 6.665 1.785 ;
        RECT 5.865 0.255 6.665 0.585 ;
      LAYER met1 ;
        RECT 5.595 1.260 5.885 1.305 ;
        RECT 5.595 1.075 6.020 1.260 ;
        RECT 5.880 0.610 6.020 1.075 ;
        RECT 5.805 0.380 6.095 0.610 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 3.135 0.085 3.305 0.585 ;
        RECT 4.185 0.085 4.355 0.585 ;
        RECT 5.445 0.085 5.615 0.585 ;
        RECT 0.000 -0.085 6.900 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 5.705 0.785 6.645 1.015 ;
        RECT 0.005 0.105 6.645 0.785 ;
        RECT 0.145 -0.085 0.315 0.105 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.090 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 6.900 2.805 ;
        RECT 0.195 2.135 0.365 2.635 ;
        RECT 5.865 2.135 6.035 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 6.900 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 1.455 2.135 2.885 2.465 ;
        RECT 3.135 2.135 4.145 2.465 ;
        RECT 4.395 2.135 4.565 2.465 ;
        RECT 3.975 1.955 4.145 2.135 ;
        RECT 3.975 1.785 6.035 1.955 ;
        RECT 5.865 1.615 6.035 1.785 ;
        RECT 5.865 1.445 6.245 1.615 ;
        RECT 6.075 1.275 6.245 1.445 ;
        RECT 0.825 1.105 4.565 1.275 ;
        RECT 5.995 1.105 6.325 1.275 ;
        RECT 0.825 0.935 0.995 1.105 ;
        RECT 6.075 0.935 6.245 1.105 ;
        RECT 0.615 0.765 0.995 0.935 ;
        RECT 1.245 0.765 6.245 0.935 ;
        RECT 0.195 0.255 0.365 0.585 ;
        RECT 0.615 0.255 0.785 0.765 ;
        RECT 1.245 0.585 1.415 0.765 ;
        RECT 1.035 0.255 1.415 0.585 ;
        RECT 2.085 0.255 2.255 0.585 ;
        RECT 2.505 0.255 2.675 0.765 ;
        RECT 3.555 0.255 3.725 0.585 ;
        RECT 4.605 0.255 4.985 0.585 ;
      LAYER met1 ;
        RECT 2.655 2.295 2.945 2.340 ;
        RECT 4.335 2.295 4.625 2.340 ;
        RECT 2.655 2.155 4.625 2.295 ;
        RECT 2.655 2.110 2.945 2.155 ;
        RECT 4.335 2.110 4.625 2.155 ;
        RECT 4.335 1.260 4.625 1.305 ;
        RECT 4.335 1.075 4.760 1.260 ;
        RECT 4.620 0.610 4.760 1.075 ;
        RECT 0.135 0.565 0.425 0.610 ;
        RECT 0.975 0.565 1.265 0.610 ;
        RECT 0.135 0.425 1.265 0.565 ;
        RECT 0.135 0.380 0.425 0.425 ;
        RECT 0.975 0.380 1.265 0.425 ;
        RECT 2.025 0.565 2.315 0.610 ;
        RECT 3.495 0.565 3.785 0.610 ;
        RECT 2.025 0.425 3.785 0.565 ;
        RECT 2.025 0.380 2.315 0.425 ;
        RECT 3.495 0.380 3.785 0.425 ;
        RECT 4.545 0.380 4.835 0.610 ;
  END
END sarail__thand0_1
END LIBRARY

