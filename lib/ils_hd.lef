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
        RECT 0.210 1.275 0.380 1.445 ;
        RECT 0.145 1.105 0.380 1.275 ;
        RECT 0.210 0.935 0.380 1.105 ;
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
    ANTENNADIFFAREA 0.437250 ;
    PORT
      LAYER li1 ;
        RECT 0.640 2.295 0.810 2.465 ;
        RECT 0.640 2.125 1.025 2.295 ;
        RECT 0.855 0.935 1.025 2.125 ;
        RECT 0.640 0.765 1.025 0.935 ;
        RECT 0.640 0.595 0.810 0.765 ;
        RECT 0.605 0.425 0.810 0.595 ;
        RECT 0.640 0.255 0.810 0.425 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.210 2.125 0.380 2.635 ;
        RECT 0.210 0.085 0.380 0.595 ;
        RECT 0.000 -0.085 1.380 0.085 ;
  END
END ils_hd__inv_1
MACRO ils_hd__inv_2
  CLASS CORE ;
  FOREIGN ils_hd__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.935 0.775 1.445 ;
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
    ANTENNADIFFAREA 0.874500 ;
    PORT
      LAYER li1 ;
        RECT 0.175 1.955 0.345 2.465 ;
        RECT 1.035 1.955 1.205 2.465 ;
        RECT 0.175 1.785 1.205 1.955 ;
        RECT 0.175 0.595 0.345 1.785 ;
        RECT 1.035 0.255 1.205 1.785 ;
        RECT 0.145 0.425 0.345 0.595 ;
        RECT 0.175 0.255 0.345 0.425 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.605 2.125 0.775 2.635 ;
        RECT 0.605 0.085 0.775 0.595 ;
        RECT 0.000 -0.085 1.380 0.085 ;
  END
END ils_hd__inv_2
MACRO ils_hd__buf_1
  CLASS CORE ;
  FOREIGN ils_hd__buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.196500 ;
    PORT
      LAYER li1 ;
        RECT 0.175 1.275 0.345 1.330 ;
        RECT 0.145 1.105 0.345 1.275 ;
        RECT 0.175 0.990 0.345 1.105 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.347150 ;
    PORT
      LAYER li1 ;
        RECT 1.035 2.295 1.205 2.465 ;
        RECT 1.035 2.125 1.295 2.295 ;
        RECT 1.125 0.805 1.295 2.125 ;
        RECT 1.035 0.635 1.295 0.805 ;
        RECT 1.035 0.425 1.235 0.635 ;
        RECT 1.035 0.255 1.205 0.425 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.605 2.425 0.775 2.635 ;
        RECT 0.175 2.085 0.345 2.465 ;
        RECT 0.525 2.255 0.855 2.425 ;
        RECT 0.175 1.915 0.775 2.085 ;
        RECT 0.605 1.745 0.955 1.915 ;
        RECT 0.785 1.160 0.955 1.745 ;
        RECT 0.605 0.990 0.955 1.160 ;
        RECT 0.605 0.805 0.775 0.990 ;
        RECT 0.175 0.635 0.775 0.805 ;
        RECT 0.175 0.255 0.345 0.635 ;
        RECT 0.525 0.295 0.855 0.465 ;
        RECT 0.605 0.085 0.775 0.295 ;
        RECT 0.000 -0.085 1.380 0.085 ;
  END
END ils_hd__buf_1
MACRO ils_hd__maj3_1
  CLASS CORE ;
  FOREIGN ils_hd__maj3_1 ;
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
        RECT 1.065 1.445 1.670 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 0.425 1.445 0.595 1.615 ;
        RECT 0.425 1.275 0.810 1.445 ;
        RECT 2.575 1.275 2.745 1.445 ;
        RECT 0.605 1.105 2.745 1.275 ;
        RECT 2.575 0.935 2.745 1.105 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 1.930 1.615 2.100 1.785 ;
        RECT 1.930 1.445 2.155 1.615 ;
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
    ANTENNADIFFAREA 0.437250 ;
    PORT
      LAYER li1 ;
        RECT 3.270 2.295 3.440 2.465 ;
        RECT 3.270 2.125 3.595 2.295 ;
        RECT 3.425 0.765 3.595 2.125 ;
        RECT 3.270 0.595 3.595 0.765 ;
        RECT 3.270 0.425 3.535 0.595 ;
        RECT 3.270 0.255 3.440 0.425 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 3.680 2.805 ;
        RECT 1.070 2.125 1.240 2.635 ;
        RECT 2.790 2.125 2.960 2.635 ;
        RECT 0.210 2.295 0.380 2.465 ;
        RECT 1.930 2.125 2.100 2.465 ;
        RECT 0.085 2.125 0.810 2.295 ;
        RECT 0.085 0.935 0.255 2.125 ;
        RECT 0.640 1.955 0.810 2.125 ;
        RECT 1.500 1.955 2.530 2.125 ;
        RECT 0.640 1.785 1.670 1.955 ;
        RECT 2.360 1.785 3.225 1.955 ;
        RECT 3.055 0.935 3.225 1.785 ;
        RECT 0.085 0.765 2.100 0.935 ;
        RECT 0.210 0.255 0.380 0.765 ;
        RECT 1.930 0.255 2.100 0.765 ;
        RECT 1.070 0.085 1.240 0.595 ;
        RECT 2.790 0.085 2.960 0.595 ;
        RECT 0.000 -0.085 3.680 0.085 ;
  END
END ils_hd__maj3_1
MACRO ils_hd__maji3_1
  CLASS CORE ;
  FOREIGN ils_hd__maji3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 0.855 1.445 1.455 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 0.425 1.275 0.595 1.445 ;
        RECT 0.425 1.105 2.960 1.275 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 1.715 1.445 2.315 1.615 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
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
        RECT -0.190 1.305 3.410 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.457800 ;
    PORT
      LAYER li1 ;
        RECT 0.210 2.295 0.380 2.465 ;
        RECT 1.930 1.955 2.100 2.465 ;
        RECT 0.085 2.125 0.810 2.295 ;
        RECT 0.085 0.935 0.255 2.125 ;
        RECT 0.640 1.955 0.810 2.125 ;
        RECT 0.640 1.785 2.100 1.955 ;
        RECT 0.085 0.765 2.100 0.935 ;
        RECT 0.210 0.595 0.380 0.765 ;
        RECT 1.930 0.255 2.100 0.765 ;
        RECT 0.145 0.425 0.380 0.595 ;
        RECT 0.210 0.255 0.380 0.425 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 3.220 2.805 ;
        RECT 1.070 2.125 1.240 2.635 ;
        RECT 2.790 2.125 2.960 2.635 ;
        RECT 1.070 0.085 1.240 0.595 ;
        RECT 2.790 0.085 2.960 0.595 ;
        RECT 0.000 -0.085 3.220 0.085 ;
  END
END ils_hd__maji3_1
MACRO ils_hd__tw211_1
  CLASS CORE ;
  FOREIGN ils_hd__tw211_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.035 1.445 1.810 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 1.205 1.275 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.175 1.275 0.345 1.445 ;
        RECT 0.145 1.105 0.345 1.275 ;
        RECT 0.175 0.935 0.345 1.105 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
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
        RECT -0.190 1.305 2.950 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.437250 ;
    PORT
      LAYER li1 ;
        RECT 2.415 0.595 2.585 2.465 ;
        RECT 2.415 0.425 2.615 0.595 ;
        RECT 2.415 0.255 2.585 0.425 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 2.760 2.805 ;
        RECT 0.605 2.125 0.775 2.635 ;
        RECT 1.985 2.125 2.155 2.635 ;
        RECT 0.175 1.955 0.345 2.465 ;
        RECT 1.035 1.955 1.205 2.465 ;
        RECT 1.465 1.955 1.635 2.465 ;
        RECT 0.175 1.785 1.205 1.955 ;
        RECT 1.465 1.785 2.155 1.955 ;
        RECT 1.985 0.935 2.155 1.785 ;
        RECT 1.035 0.765 2.155 0.935 ;
        RECT 1.035 0.255 1.205 0.765 ;
        RECT 0.175 0.085 0.345 0.595 ;
        RECT 1.465 0.085 1.635 0.595 ;
        RECT 1.985 0.085 2.155 0.595 ;
        RECT 0.000 -0.085 2.760 0.085 ;
  END
END ils_hd__tw211_1
MACRO ils_hd__maj3lp_1
  CLASS CORE ;
  FOREIGN ils_hd__maj3lp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.588000 ;
    PORT
      LAYER li1 ;
        RECT 1.930 1.785 2.155 1.955 ;
        RECT 1.715 1.615 2.315 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.588000 ;
    PORT
      LAYER li1 ;
        RECT 3.220 1.615 4.250 1.785 ;
        RECT 3.220 1.445 3.390 1.615 ;
        RECT 4.080 1.445 5.110 1.615 ;
        RECT 0.425 1.275 3.390 1.445 ;
        RECT 0.425 1.105 0.595 1.275 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.588000 ;
    PORT
      LAYER li1 ;
        RECT 3.650 1.275 3.820 1.445 ;
        RECT 3.650 1.105 4.035 1.275 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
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
        RECT -0.190 1.305 7.090 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.900 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.627000 ;
    PORT
      LAYER li1 ;
        RECT 6.230 2.295 6.400 2.465 ;
        RECT 6.230 2.125 6.755 2.295 ;
        RECT 6.230 0.255 6.400 2.125 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 6.900 2.805 ;
        RECT 1.930 2.125 2.100 2.635 ;
        RECT 5.370 2.125 5.540 2.635 ;
        RECT 0.210 2.295 0.380 2.465 ;
        RECT 3.650 2.125 3.820 2.465 ;
        RECT 0.085 2.125 0.380 2.295 ;
        RECT 0.085 0.935 0.255 2.125 ;
        RECT 3.650 1.955 4.680 2.125 ;
        RECT 4.510 1.785 5.540 1.955 ;
        RECT 5.370 1.445 5.540 1.785 ;
        RECT 5.370 1.275 5.755 1.445 ;
        RECT 5.585 0.935 5.755 1.275 ;
        RECT 0.085 0.765 5.755 0.935 ;
        RECT 0.210 0.255 0.380 0.765 ;
        RECT 3.650 0.255 3.820 0.765 ;
        RECT 1.930 0.085 2.100 0.595 ;
        RECT 5.370 0.085 5.540 0.595 ;
        RECT 0.000 -0.085 6.900 0.085 ;
  END
END ils_hd__maj3lp_1
MACRO ils_hd__maji3lp_1
  CLASS CORE ;
  FOREIGN ils_hd__maji3lp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.588000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.670 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.588000 ;
    PORT
      LAYER li1 ;
        RECT 0.640 1.955 1.670 2.125 ;
        RECT 0.425 1.785 0.810 1.955 ;
        RECT 1.500 1.785 3.390 1.955 ;
        RECT 0.425 1.105 0.595 1.785 ;
        RECT 3.220 1.615 3.390 1.785 ;
        RECT 3.220 1.445 5.110 1.615 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.588000 ;
    PORT
      LAYER li1 ;
        RECT 2.790 1.105 3.605 1.275 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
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
        RECT -0.190 1.305 6.170 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.980 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.747600 ;
    PORT
      LAYER li1 ;
        RECT 0.210 2.295 0.380 2.465 ;
        RECT 3.650 2.295 3.820 2.465 ;
        RECT 0.085 2.125 0.380 2.295 ;
        RECT 3.650 2.125 4.465 2.295 ;
        RECT 0.085 0.935 0.255 2.125 ;
        RECT 4.295 1.955 4.680 2.125 ;
        RECT 4.510 1.785 5.540 1.955 ;
        RECT 5.370 0.935 5.540 1.785 ;
        RECT 0.085 0.765 5.540 0.935 ;
        RECT 0.210 0.595 0.380 0.765 ;
        RECT 3.650 0.255 3.820 0.765 ;
        RECT 0.145 0.425 0.380 0.595 ;
        RECT 0.210 0.255 0.380 0.425 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 5.980 2.805 ;
        RECT 1.930 2.125 2.100 2.635 ;
        RECT 5.370 2.125 5.540 2.635 ;
        RECT 1.930 0.085 2.100 0.595 ;
        RECT 5.370 0.085 5.540 0.595 ;
        RECT 0.000 -0.085 5.980 0.085 ;
  END
END ils_hd__maji3lp_1
MACRO ils_hd__tw211lp_1
  CLASS CORE ;
  FOREIGN ils_hd__tw211lp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.294000 ;
    PORT
      LAYER li1 ;
        RECT 1.930 1.105 2.530 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.294000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.240 1.275 ;
        RECT 1.070 0.935 1.670 1.105 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.294000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.380 1.275 ;
        RECT 0.210 0.935 0.810 1.105 ;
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
    ANTENNADIFFAREA 0.627000 ;
    PORT
      LAYER li1 ;
        RECT 4.170 0.595 4.340 2.465 ;
        RECT 4.170 0.425 4.455 0.595 ;
        RECT 4.170 0.255 4.340 0.425 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 4.600 2.805 ;
        RECT 1.070 2.125 1.240 2.635 ;
        RECT 3.310 2.125 3.480 2.635 ;
        RECT 0.210 2.295 0.380 2.465 ;
        RECT 1.930 1.955 2.100 2.465 ;
        RECT 2.790 0.935 2.960 2.465 ;
        RECT 0.210 2.125 0.810 2.295 ;
        RECT 0.640 1.955 0.810 2.125 ;
        RECT 0.640 1.785 2.100 1.955 ;
        RECT 3.525 0.935 3.695 1.445 ;
        RECT 2.360 0.765 3.695 0.935 ;
        RECT 2.360 0.595 2.530 0.765 ;
        RECT 0.210 0.085 0.380 0.595 ;
        RECT 1.930 0.425 2.530 0.595 ;
        RECT 2.790 0.085 2.960 0.595 ;
        RECT 3.310 0.085 3.480 0.595 ;
        RECT 1.930 0.255 2.100 0.425 ;
        RECT 0.000 -0.085 4.600 0.085 ;
  END
END ils_hd__tw211lp_1
MACRO ils_hd__ha_1
  CLASS CORE ;
  FOREIGN ils_hd__ha_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER met1 ;
        RECT 1.010 1.600 1.300 1.645 ;
        RECT 3.945 1.600 4.235 1.645 ;
        RECT 1.010 1.460 4.235 1.600 ;
        RECT 1.010 1.415 1.300 1.460 ;
        RECT 3.945 1.415 4.235 1.460 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER met1 ;
        RECT 0.150 1.260 0.440 1.305 ;
        RECT 2.910 1.260 3.200 1.305 ;
        RECT 0.150 1.120 3.200 1.260 ;
        RECT 0.150 1.075 0.440 1.120 ;
        RECT 2.910 1.075 3.200 1.120 ;
    END
  END B
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.437250 ;
    PORT
      LAYER li1 ;
        RECT 2.020 0.595 2.190 2.465 ;
        RECT 1.985 0.425 2.190 0.595 ;
        RECT 2.020 0.255 2.190 0.425 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.437250 ;
    PORT
      LAYER li1 ;
        RECT 4.780 0.595 4.950 2.465 ;
        RECT 4.745 0.425 4.950 0.595 ;
        RECT 4.780 0.255 4.950 0.425 ;
    END
  END SUM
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
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 5.520 2.805 ;
        RECT 0.210 2.125 0.380 2.635 ;
        RECT 1.070 2.125 1.240 2.635 ;
        RECT 1.590 2.125 1.760 2.635 ;
        RECT 2.970 2.125 3.140 2.635 ;
        RECT 4.350 2.125 4.520 2.635 ;
        RECT 0.640 0.595 0.810 2.465 ;
        RECT 2.540 2.125 2.710 2.465 ;
        RECT 3.830 1.955 4.000 2.465 ;
        RECT 3.830 1.785 4.520 1.955 ;
        RECT 4.350 0.935 4.520 1.785 ;
        RECT 1.065 1.445 1.240 1.615 ;
        RECT 3.615 1.445 4.175 1.615 ;
        RECT 0.210 1.275 0.380 1.445 ;
        RECT 1.070 1.275 1.240 1.445 ;
        RECT 1.590 1.105 1.760 1.445 ;
        RECT 0.145 1.105 0.380 1.275 ;
        RECT 2.970 1.105 3.570 1.275 ;
        RECT 0.210 0.935 0.380 1.105 ;
        RECT 1.070 0.935 1.760 1.105 ;
        RECT 1.070 0.595 1.240 0.935 ;
        RECT 3.400 0.765 4.520 0.935 ;
        RECT 3.400 0.255 3.570 0.765 ;
        RECT 0.210 0.085 0.380 0.595 ;
        RECT 0.640 0.425 1.240 0.595 ;
        RECT 1.590 0.085 1.760 0.595 ;
        RECT 2.540 0.085 2.710 0.595 ;
        RECT 2.970 0.255 3.140 0.595 ;
        RECT 3.830 0.255 4.000 0.595 ;
        RECT 4.350 0.085 4.520 0.595 ;
        RECT 1.070 0.255 1.240 0.425 ;
        RECT 0.000 -0.085 5.520 0.085 ;
      LAYER met1 ;
        RECT 2.480 2.280 2.770 2.325 ;
        RECT 3.770 2.280 4.060 2.325 ;
        RECT 2.480 2.140 4.060 2.280 ;
        RECT 2.480 2.095 2.770 2.140 ;
        RECT 3.770 2.095 4.060 2.140 ;
        RECT 2.910 0.580 3.200 0.625 ;
        RECT 3.770 0.580 4.060 0.625 ;
        RECT 2.910 0.440 4.060 0.580 ;
        RECT 2.910 0.395 3.200 0.440 ;
        RECT 3.770 0.395 4.060 0.440 ;
  END
END ils_hd__ha_1
MACRO ils_hd__tiehi_1
  CLASS CORE ;
  FOREIGN ils_hd__tiehi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.111300 ;
    PORT
      LAYER li1 ;
        RECT 0.210 2.295 0.380 2.465 ;
        RECT 0.145 2.125 0.380 2.295 ;
    END
  END HI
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
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.640 2.125 0.810 2.635 ;
        RECT 0.640 0.255 0.810 1.105 ;
        RECT 0.210 0.085 0.380 0.595 ;
        RECT 0.000 -0.085 1.380 0.085 ;
  END
END ils_hd__tiehi_1
MACRO ils_hd__tielo_1
  CLASS CORE ;
  FOREIGN ils_hd__tielo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.111300 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.425 0.810 0.595 ;
        RECT 0.640 0.255 0.810 0.425 ;
    END
  END LO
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
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.640 2.125 0.810 2.635 ;
        RECT 0.210 1.955 0.380 2.465 ;
        RECT 0.210 1.785 0.595 1.955 ;
        RECT 0.425 1.445 0.595 1.785 ;
        RECT 0.210 0.085 0.380 0.595 ;
        RECT 0.000 -0.085 1.380 0.085 ;
  END
END ils_hd__tielo_1
END LIBRARY
