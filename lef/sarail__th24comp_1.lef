# sarail__th24comp_1 abstract, written by Magic's lef write through python -m sarail.layout.lef, which drops NOWIREEXTENSIONATPIN; do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sarail__th24comp_1
  CLASS CORE ;
  FOREIGN sarail__th24comp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 3.055 1.105 3.385 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 2.425 1.445 4.435 1.615 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    PORT
      LAYER li1 ;
        RECT 0.325 1.445 0.655 1.615 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    PORT
      LAYER li1 ;
        RECT 0.955 1.105 1.285 1.275 ;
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
        RECT 3.975 1.785 6.455 1.955 ;
        RECT 1.795 1.105 2.885 1.275 ;
        RECT 5.155 1.105 5.615 1.275 ;
        RECT 5.445 0.935 5.615 1.105 ;
        RECT 6.285 0.935 6.455 1.785 ;
        RECT 5.445 0.765 6.455 0.935 ;
        RECT 6.285 0.255 6.455 0.765 ;
      LAYER met1 ;
        RECT 3.915 1.940 4.205 1.985 ;
        RECT 3.570 1.800 4.205 1.940 ;
        RECT 3.570 1.600 3.710 1.800 ;
        RECT 3.915 1.755 4.205 1.800 ;
        RECT 3.360 1.460 3.710 1.600 ;
        RECT 2.655 1.260 2.945 1.305 ;
        RECT 3.360 1.260 3.500 1.460 ;
        RECT 2.655 1.120 3.500 1.260 ;
        RECT 2.655 1.075 2.945 1.120 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.825 0.085 0.995 0.585 ;
        RECT 5.655 0.085 5.825 0.585 ;
        RECT 0.000 -0.085 7.360 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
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
        RECT -0.190 1.305 7.550 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 7.360 2.805 ;
        RECT 3.135 2.135 3.305 2.635 ;
        RECT 5.865 2.135 6.035 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.195 2.135 0.575 2.465 ;
        RECT 1.455 2.135 1.835 2.465 ;
        RECT 3.555 2.135 4.985 2.465 ;
        RECT 0.405 1.955 0.575 2.135 ;
        RECT 3.555 1.955 3.725 2.135 ;
        RECT 0.405 1.785 3.725 1.955 ;
        RECT 4.605 1.445 6.035 1.615 ;
        RECT 4.605 1.275 4.775 1.445 ;
        RECT 5.865 1.275 6.035 1.445 ;
        RECT 3.555 1.105 4.775 1.275 ;
        RECT 5.785 1.105 6.115 1.275 ;
        RECT 3.555 0.935 3.725 1.105 ;
        RECT 0.195 0.765 2.675 0.935 ;
        RECT 0.195 0.255 0.365 0.765 ;
        RECT 1.245 0.255 1.415 0.765 ;
        RECT 1.875 0.255 2.045 0.585 ;
        RECT 2.505 0.255 2.675 0.765 ;
        RECT 3.345 0.765 3.725 0.935 ;
        RECT 3.975 0.765 4.985 0.935 ;
        RECT 3.345 0.255 3.515 0.765 ;
        RECT 3.975 0.585 4.145 0.765 ;
        RECT 3.765 0.255 4.145 0.585 ;
        RECT 4.395 0.255 4.565 0.585 ;
        RECT 4.815 0.255 4.985 0.765 ;
      LAYER met1 ;
        RECT 1.605 2.110 1.895 2.340 ;
        RECT 1.680 0.610 1.820 2.110 ;
        RECT 4.335 1.075 4.625 1.305 ;
        RECT 4.410 0.610 4.550 1.075 ;
        RECT 1.680 0.565 2.105 0.610 ;
        RECT 4.335 0.565 4.625 0.610 ;
        RECT 1.680 0.425 4.625 0.565 ;
        RECT 1.815 0.380 2.105 0.425 ;
        RECT 4.335 0.380 4.625 0.425 ;
  END
END sarail__th24comp_1
END LIBRARY

