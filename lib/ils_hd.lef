VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ils_hd__inv_1
  CLASS CORE ;
  FOREIGN ils_hd__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.405 1.275 0.575 1.445 ;
        RECT 0.405 1.105 0.805 1.275 ;
        RECT 0.405 0.935 0.575 1.105 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.462000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.955 0.805 2.465 ;
        RECT 0.635 1.785 1.265 1.955 ;
        RECT 1.095 0.935 1.265 1.785 ;
        RECT 0.865 0.765 1.265 0.935 ;
        RECT 0.635 0.595 1.035 0.765 ;
        RECT 0.635 0.255 0.805 0.595 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.175 1.785 0.345 2.635 ;
        RECT 0.175 0.085 0.345 0.595 ;
        RECT 0.000 -0.085 1.380 0.085 ;
  END
END ils_hd__inv_1
MACRO ils_hd__inv_2
  CLASS CORE ;
  FOREIGN ils_hd__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 0.405 1.275 0.575 1.445 ;
        RECT 0.175 1.105 0.575 1.275 ;
        RECT 0.405 0.935 0.575 1.105 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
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
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.270500 ;
    PORT
      LAYER li1 ;
        RECT 0.865 1.955 1.035 2.465 ;
        RECT 0.865 1.785 1.265 1.955 ;
        RECT 0.865 0.255 1.035 1.785 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.175 1.785 0.345 2.635 ;
        RECT 1.555 1.785 1.725 2.635 ;
        RECT 0.175 0.085 0.345 0.595 ;
        RECT 1.555 0.085 1.725 0.595 ;
        RECT 0.000 -0.085 2.300 0.085 ;
  END
END ils_hd__inv_2
MACRO ils_hd__buf_1
  CLASS CORE ;
  FOREIGN ils_hd__buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.175 1.445 0.345 1.615 ;
        RECT 0.175 1.275 0.805 1.445 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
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
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.462000 ;
    PORT
      LAYER li1 ;
        RECT 1.555 0.255 1.725 2.465 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.865 2.125 1.035 2.635 ;
        RECT 0.175 2.295 0.345 2.465 ;
        RECT 0.175 2.125 0.575 2.295 ;
        RECT 0.405 1.955 0.575 2.125 ;
        RECT 0.405 1.785 1.265 1.955 ;
        RECT 1.095 1.105 1.265 1.785 ;
        RECT 0.865 0.935 1.265 1.105 ;
        RECT 0.175 0.765 1.035 0.935 ;
        RECT 0.175 0.255 0.345 0.765 ;
        RECT 0.865 0.085 1.035 0.595 ;
        RECT 0.000 -0.085 2.300 0.085 ;
  END
END ils_hd__buf_1
MACRO ils_hd__maj3_1
  CLASS CORE ;
  FOREIGN ils_hd__maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 2.935 1.105 3.105 1.445 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 1.785 1.785 3.565 1.955 ;
        RECT 1.785 1.445 1.955 1.785 ;
        RECT 3.395 1.615 3.565 1.785 ;
        RECT 3.395 1.445 3.795 1.615 ;
        RECT 1.095 1.275 1.955 1.445 ;
        RECT 3.625 1.275 3.795 1.445 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 2.245 1.275 2.415 1.445 ;
        RECT 2.245 1.105 2.645 1.275 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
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
      LAYER met1 ;
        RECT 0.000 2.480 4.600 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.462000 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.255 0.345 2.465 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 4.600 2.805 ;
        RECT 0.865 2.125 1.035 2.635 ;
        RECT 2.935 2.125 3.105 2.635 ;
        RECT 2.015 2.295 2.185 2.465 ;
        RECT 3.855 1.955 4.025 2.465 ;
        RECT 1.325 2.125 2.185 2.295 ;
        RECT 1.325 1.955 1.495 2.125 ;
        RECT 0.635 1.785 1.495 1.955 ;
        RECT 3.855 1.785 4.255 1.955 ;
        RECT 0.635 1.105 0.805 1.785 ;
        RECT 4.085 0.935 4.255 1.785 ;
        RECT 0.635 0.935 1.035 1.105 ;
        RECT 0.865 0.765 4.255 0.935 ;
        RECT 2.015 0.255 2.185 0.765 ;
        RECT 3.855 0.255 4.025 0.765 ;
        RECT 0.865 0.085 1.035 0.595 ;
        RECT 2.935 0.085 3.105 0.595 ;
        RECT 0.000 -0.085 4.600 0.085 ;
  END
END ils_hd__maj3_1
MACRO ils_hd__maji3_1
  CLASS CORE ;
  FOREIGN ils_hd__maji3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 0.865 1.445 1.495 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 2.705 1.275 2.875 1.445 ;
        RECT 0.175 1.105 2.875 1.275 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 1.785 1.445 2.415 1.615 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.495600 ;
    PORT
      LAYER li1 ;
        RECT 0.175 2.295 0.345 2.465 ;
        RECT 2.015 1.955 2.185 2.465 ;
        RECT 0.175 2.125 0.805 2.295 ;
        RECT 0.635 1.955 0.805 2.125 ;
        RECT 0.635 1.785 3.335 1.955 ;
        RECT 3.165 0.935 3.335 1.785 ;
        RECT 0.175 0.765 3.335 0.935 ;
        RECT 0.175 0.255 0.345 0.765 ;
        RECT 2.015 0.255 2.185 0.765 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 3.680 2.805 ;
        RECT 1.095 2.125 1.265 2.635 ;
        RECT 2.935 2.125 3.105 2.635 ;
        RECT 1.095 0.085 1.265 0.595 ;
        RECT 2.935 0.085 3.105 0.595 ;
        RECT 0.000 -0.085 3.680 0.085 ;
  END
END ils_hd__maji3_1
MACRO ils_hd__tw211_1
  CLASS CORE ;
  FOREIGN ils_hd__tw211_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 2.475 1.445 2.875 1.615 ;
        RECT 2.705 1.105 2.875 1.445 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.785 1.105 2.415 1.275 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.095 1.445 1.265 1.955 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.462000 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.255 0.345 2.465 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 3.680 2.805 ;
        RECT 0.635 2.125 0.805 2.635 ;
        RECT 2.015 2.125 2.185 2.635 ;
        RECT 1.325 2.295 1.495 2.465 ;
        RECT 2.475 1.955 2.645 2.465 ;
        RECT 2.935 1.955 3.105 2.465 ;
        RECT 1.325 2.125 1.725 2.295 ;
        RECT 1.555 1.955 1.725 2.125 ;
        RECT 1.555 1.785 2.645 1.955 ;
        RECT 2.935 1.785 3.335 1.955 ;
        RECT 3.165 0.935 3.335 1.785 ;
        RECT 0.635 0.935 0.805 1.445 ;
        RECT 0.635 0.765 3.335 0.935 ;
        RECT 2.475 0.255 2.645 0.765 ;
        RECT 0.635 0.085 0.805 0.595 ;
        RECT 1.325 0.425 1.495 0.595 ;
        RECT 2.015 0.425 2.185 0.595 ;
        RECT 2.935 0.085 3.105 0.595 ;
        RECT 1.325 0.255 2.185 0.425 ;
        RECT 0.000 -0.085 3.680 0.085 ;
  END
END ils_hd__tw211_1
MACRO ils_hd__maj3lp_1
  CLASS CORE ;
  FOREIGN ils_hd__maj3lp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.588000 ;
    PORT
      LAYER li1 ;
        RECT 1.325 1.275 3.795 1.445 ;
        RECT 3.625 1.105 4.715 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.588000 ;
    PORT
      LAYER li1 ;
        RECT 2.245 0.935 3.335 1.105 ;
        RECT 5.235 0.935 5.405 1.105 ;
        RECT 3.165 0.765 5.405 0.935 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.588000 ;
    PORT
      LAYER li1 ;
        RECT 3.165 1.615 4.255 1.785 ;
        RECT 4.085 1.445 6.555 1.615 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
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
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.676500 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.255 0.345 2.465 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 7.360 2.805 ;
        RECT 1.095 2.125 1.265 2.635 ;
        RECT 5.005 2.125 5.175 2.635 ;
        RECT 3.165 2.295 3.335 2.465 ;
        RECT 6.845 1.955 7.015 2.465 ;
        RECT 1.555 2.125 4.715 2.295 ;
        RECT 1.555 1.955 1.725 2.125 ;
        RECT 4.545 1.955 4.715 2.125 ;
        RECT 0.865 1.785 1.725 1.955 ;
        RECT 4.545 1.785 7.015 1.955 ;
        RECT 0.865 1.105 1.035 1.785 ;
        RECT 6.845 0.255 7.015 1.785 ;
        RECT 0.865 0.935 1.495 1.105 ;
        RECT 1.325 0.765 1.955 0.935 ;
        RECT 1.785 0.595 2.875 0.765 ;
        RECT 1.095 0.085 1.265 0.595 ;
        RECT 2.705 0.425 3.335 0.595 ;
        RECT 5.005 0.085 5.175 0.595 ;
        RECT 3.165 0.255 3.335 0.425 ;
        RECT 0.000 -0.085 7.360 0.085 ;
  END
END ils_hd__maj3lp_1
MACRO ils_hd__maji3lp_1
  CLASS CORE ;
  FOREIGN ils_hd__maji3lp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.588000 ;
    PORT
      LAYER li1 ;
        RECT 2.935 1.785 4.715 1.955 ;
        RECT 1.095 1.615 3.105 1.785 ;
        RECT 4.545 1.615 4.715 1.785 ;
        RECT 4.545 1.445 5.405 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.588000 ;
    PORT
      LAYER li1 ;
        RECT 0.865 1.275 2.645 1.445 ;
        RECT 0.865 0.935 1.035 1.275 ;
        RECT 0.865 0.765 1.265 0.935 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.588000 ;
    PORT
      LAYER li1 ;
        RECT 2.935 1.105 3.105 1.275 ;
        RECT 2.935 0.935 3.565 1.105 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.630 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.440 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.823200 ;
    PORT
      LAYER li1 ;
        RECT 0.175 2.295 0.345 2.465 ;
        RECT 3.855 2.295 5.175 2.465 ;
        RECT 0.175 2.125 0.575 2.295 ;
        RECT 3.855 2.125 4.025 2.295 ;
        RECT 5.005 1.955 5.175 2.295 ;
        RECT 0.405 0.765 0.575 2.125 ;
        RECT 5.005 1.785 5.865 1.955 ;
        RECT 5.695 0.935 5.865 1.785 ;
        RECT 1.555 0.935 2.645 1.105 ;
        RECT 1.555 0.595 1.725 0.935 ;
        RECT 2.475 0.765 2.645 0.935 ;
        RECT 5.235 0.765 5.865 0.935 ;
        RECT 0.175 0.595 0.575 0.765 ;
        RECT 2.475 0.595 3.795 0.765 ;
        RECT 5.235 0.595 5.405 0.765 ;
        RECT 0.175 0.425 1.725 0.595 ;
        RECT 3.625 0.425 5.405 0.595 ;
        RECT 0.175 0.255 0.345 0.425 ;
        RECT 3.855 0.255 4.025 0.425 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 6.440 2.805 ;
        RECT 2.015 2.125 2.185 2.635 ;
        RECT 5.695 2.125 5.865 2.635 ;
        RECT 2.015 0.085 2.185 0.595 ;
        RECT 5.695 0.085 5.865 0.595 ;
        RECT 0.000 -0.085 6.440 0.085 ;
  END
END ils_hd__maji3lp_1
MACRO ils_hd__tw211lp_1
  CLASS CORE ;
  FOREIGN ils_hd__tw211lp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.294000 ;
    PORT
      LAYER li1 ;
        RECT 3.855 1.105 4.485 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.294000 ;
    PORT
      LAYER li1 ;
        RECT 2.935 1.105 3.565 1.275 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.294000 ;
    PORT
      LAYER li1 ;
        RECT 1.325 1.105 1.955 1.275 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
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
      LAYER met1 ;
        RECT 0.000 2.480 5.520 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.676500 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.255 0.345 2.465 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 5.520 2.805 ;
        RECT 1.095 2.125 1.265 2.635 ;
        RECT 2.935 2.125 3.105 2.635 ;
        RECT 2.245 2.295 2.415 2.465 ;
        RECT 3.855 1.955 4.025 2.465 ;
        RECT 4.775 0.935 4.945 2.465 ;
        RECT 2.245 2.125 2.645 2.295 ;
        RECT 2.475 1.955 2.645 2.125 ;
        RECT 2.475 1.785 4.025 1.955 ;
        RECT 0.865 0.935 1.035 1.445 ;
        RECT 0.865 0.765 3.565 0.935 ;
        RECT 4.315 0.765 4.945 0.935 ;
        RECT 3.395 0.595 3.565 0.765 ;
        RECT 4.315 0.595 4.485 0.765 ;
        RECT 1.095 0.085 1.265 0.595 ;
        RECT 2.245 0.425 2.415 0.595 ;
        RECT 2.935 0.425 3.105 0.595 ;
        RECT 3.395 0.425 4.485 0.595 ;
        RECT 4.775 0.085 4.945 0.595 ;
        RECT 2.245 0.255 3.105 0.425 ;
        RECT 3.855 0.255 4.025 0.425 ;
        RECT 0.000 -0.085 5.520 0.085 ;
  END
END ils_hd__tw211lp_1
END LIBRARY
