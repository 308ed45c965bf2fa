VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO knit_buf_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_buf_1 ;
  SIZE 2.300 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.145500 ;
    PORT
      LAYER li1 ;
        RECT 0.425 0.765 0.655 1.095 ;
        RECT 0.485 0.765 0.655 1.095 ;
      LAYER met1 ;
        RECT 0.410 0.720 0.730 0.980 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.582200 ;
    PORT
      LAYER li1 ;
        RECT 1.535 0.265 1.705 0.595 ;
        RECT 1.535 0.385 1.705 0.935 ;
        RECT 1.955 0.765 2.125 1.315 ;
        RECT 1.955 1.145 2.125 1.685 ;
        RECT 1.955 1.285 2.125 1.685 ;
      LAYER met1 ;
        RECT 1.475 0.735 1.765 0.965 ;
        RECT 1.505 0.735 1.945 0.965 ;
        RECT 1.670 0.720 1.990 0.980 ;
        RECT 1.715 0.735 2.005 0.965 ;
        RECT 1.745 0.735 2.035 0.965 ;
        RECT 1.775 0.735 2.155 0.965 ;
        RECT 1.895 0.735 2.185 0.965 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 2.300 2.125 ;
        RECT 0.845 1.285 1.015 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 2.300 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.175 0.000 0.345 0.595 ;
        RECT 1.955 0.000 2.125 0.595 ;
      LAYER met1 ;
        RECT 0.000 -0.185 2.300 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 2.300 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 0.860 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.175 1.285 0.345 1.685 ;
        RECT 0.175 1.515 0.655 1.685 ;
        RECT 1.015 0.265 1.185 0.595 ;
        RECT 1.015 0.385 1.185 0.555 ;
        RECT 1.085 0.765 1.255 0.935 ;
        RECT 1.085 0.765 1.255 1.095 ;
      LAYER met1 ;
        RECT 0.425 1.485 0.715 1.715 ;
        RECT 0.455 1.485 0.745 1.715 ;
        RECT 0.485 1.485 0.775 1.715 ;
        RECT 0.515 1.485 0.805 1.715 ;
        RECT 0.545 1.485 0.835 1.715 ;
        RECT 0.575 1.485 1.045 1.715 ;
        RECT 0.785 1.485 1.075 1.715 ;
        RECT 0.815 1.485 1.215 1.715 ;
        RECT 0.955 0.355 1.245 0.585 ;
        RECT 0.955 0.735 1.245 0.965 ;
        RECT 0.955 1.115 1.245 1.345 ;
        RECT 0.955 1.485 1.245 1.715 ;
        RECT 0.985 0.355 1.215 0.965 ;
        RECT 0.985 0.735 1.215 1.345 ;
        RECT 0.985 0.735 1.285 0.965 ;
        RECT 0.985 1.115 1.215 1.715 ;
        RECT 1.025 0.735 1.315 0.965 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.485 0.765 0.655 0.935 ;
        RECT 0.485 1.515 0.655 1.685 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
        RECT 1.015 0.385 1.185 0.555 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.955 1.235 2.125 ;
        RECT 1.085 0.765 1.255 0.935 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 1.955 1.695 2.125 ;
        RECT 1.535 0.765 1.705 0.935 ;
        RECT 1.955 0.765 2.125 0.935 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 1.955 2.155 2.125 ;
  END
END knit_buf_1

MACRO knit_buf_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_buf_2 ;
  SIZE 2.300 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.145500 ;
    PORT
      LAYER li1 ;
        RECT 0.745 0.765 0.915 1.095 ;
        RECT 0.745 0.765 0.935 1.095 ;
      LAYER met1 ;
        RECT 0.670 0.720 0.990 0.980 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.417100 ;
    PORT
      LAYER li1 ;
        RECT 1.455 0.265 1.625 0.595 ;
        RECT 1.455 0.385 1.625 0.935 ;
        RECT 1.455 0.765 1.625 1.315 ;
        RECT 1.455 1.145 1.625 1.685 ;
        RECT 1.455 1.285 1.625 1.685 ;
      LAYER met1 ;
        RECT 1.150 0.340 1.470 0.600 ;
        RECT 1.195 0.355 1.655 0.585 ;
        RECT 1.395 0.355 1.685 0.585 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 2.300 2.125 ;
        RECT 0.775 1.285 0.945 2.040 ;
        RECT 1.955 1.285 2.125 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 2.300 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.955 0.000 1.125 0.595 ;
        RECT 1.955 0.000 2.125 0.595 ;
      LAYER met1 ;
        RECT 0.000 -0.185 2.300 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 2.300 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 0.860 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.175 0.265 0.345 0.595 ;
        RECT 0.175 0.385 0.345 0.555 ;
        RECT 0.175 1.285 0.345 1.685 ;
        RECT 0.175 1.515 0.345 1.685 ;
        RECT 1.805 0.765 1.975 0.935 ;
        RECT 1.805 0.765 1.975 1.095 ;
      LAYER met1 ;
        RECT 0.115 0.355 0.405 0.585 ;
        RECT 0.115 0.735 0.405 0.965 ;
        RECT 0.115 1.115 0.405 1.345 ;
        RECT 0.115 1.485 0.405 1.715 ;
        RECT 0.145 0.355 0.375 0.965 ;
        RECT 0.145 0.735 0.375 1.345 ;
        RECT 0.145 1.115 0.375 1.715 ;
        RECT 0.145 1.485 0.525 1.715 ;
        RECT 0.265 1.485 0.555 1.715 ;
        RECT 0.295 1.485 0.585 1.715 ;
        RECT 0.325 1.485 0.615 1.715 ;
        RECT 0.355 1.485 0.805 1.715 ;
        RECT 0.545 1.485 0.835 1.715 ;
        RECT 0.575 1.485 0.945 1.715 ;
        RECT 0.685 1.485 0.975 1.715 ;
        RECT 0.715 1.485 1.005 1.715 ;
        RECT 0.745 1.485 1.155 1.715 ;
        RECT 0.895 1.485 1.185 1.715 ;
        RECT 0.925 1.485 1.365 1.715 ;
        RECT 1.105 1.485 1.395 1.715 ;
        RECT 1.135 1.485 1.425 1.715 ;
        RECT 1.165 1.115 1.455 1.345 ;
        RECT 1.165 1.485 1.455 1.715 ;
        RECT 1.195 1.115 1.425 1.715 ;
        RECT 1.195 1.115 1.655 1.345 ;
        RECT 1.395 1.115 1.685 1.345 ;
        RECT 1.425 1.115 1.725 1.345 ;
        RECT 1.465 1.115 1.755 1.345 ;
        RECT 1.495 1.115 1.945 1.345 ;
        RECT 1.685 1.115 1.975 1.345 ;
        RECT 1.715 1.115 2.005 1.345 ;
        RECT 1.745 0.735 2.035 0.965 ;
        RECT 1.745 1.115 2.035 1.345 ;
        RECT 1.775 0.735 2.005 1.345 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.175 0.385 0.345 0.555 ;
        RECT 0.175 1.515 0.345 1.685 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
        RECT 0.745 0.765 0.915 0.935 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.955 1.235 2.125 ;
        RECT 1.455 0.385 1.625 0.555 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 1.955 1.695 2.125 ;
        RECT 1.805 0.765 1.975 0.935 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 1.955 2.155 2.125 ;
  END
END knit_buf_2

MACRO knit_buf_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_buf_4 ;
  SIZE 3.220 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.291000 ;
    PORT
      LAYER li1 ;
        RECT 2.725 0.765 2.895 1.095 ;
        RECT 2.725 0.765 2.975 1.095 ;
      LAYER met1 ;
        RECT 2.650 0.720 2.970 0.980 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.523800 ;
    PORT
      LAYER li1 ;
        RECT 0.595 0.265 0.765 0.595 ;
        RECT 0.595 0.385 0.795 0.555 ;
        RECT 0.595 0.765 0.765 1.315 ;
        RECT 0.595 0.765 0.795 0.935 ;
        RECT 0.595 1.285 0.765 1.685 ;
        RECT 0.595 1.515 0.765 1.685 ;
        RECT 0.625 0.385 0.795 0.935 ;
        RECT 1.435 0.265 1.605 0.595 ;
        RECT 1.435 0.385 1.605 0.555 ;
        RECT 1.435 1.285 1.605 1.685 ;
        RECT 1.435 1.515 1.605 1.685 ;
      LAYER met1 ;
        RECT 0.520 0.340 0.840 0.600 ;
        RECT 0.535 1.115 0.825 1.345 ;
        RECT 0.535 1.485 0.825 1.715 ;
        RECT 0.565 1.115 0.795 1.715 ;
        RECT 0.565 1.485 0.855 1.715 ;
        RECT 0.595 1.485 1.005 1.715 ;
        RECT 0.745 1.485 1.035 1.715 ;
        RECT 0.775 1.485 1.215 1.715 ;
        RECT 0.955 1.485 1.245 1.715 ;
        RECT 0.985 1.485 1.425 1.715 ;
        RECT 1.165 1.485 1.455 1.715 ;
        RECT 1.195 1.485 1.635 1.715 ;
        RECT 1.375 0.355 1.665 0.585 ;
        RECT 1.375 0.735 1.665 0.965 ;
        RECT 1.375 1.115 1.665 1.345 ;
        RECT 1.375 1.485 1.665 1.715 ;
        RECT 1.405 0.355 1.635 0.965 ;
        RECT 1.405 0.735 1.635 1.345 ;
        RECT 1.405 1.115 1.635 1.715 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 3.220 2.125 ;
        RECT 0.175 1.285 0.345 2.040 ;
        RECT 1.015 1.285 1.185 2.040 ;
        RECT 1.855 1.285 2.025 2.040 ;
        RECT 2.875 1.285 3.045 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 3.220 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 0.175 0.000 0.345 0.595 ;
        RECT 1.015 0.000 1.185 0.595 ;
        RECT 1.855 0.000 2.025 0.595 ;
        RECT 2.875 0.000 3.045 0.595 ;
      LAYER met1 ;
        RECT 0.000 -0.185 3.220 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 3.220 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 0.860 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 1.645 0.765 1.815 1.095 ;
        RECT 1.645 0.765 2.025 0.935 ;
        RECT 1.855 0.765 2.235 0.935 ;
        RECT 2.065 0.765 2.295 0.935 ;
        RECT 2.125 0.765 2.535 0.935 ;
        RECT 2.365 0.265 2.535 0.595 ;
        RECT 2.365 0.385 2.535 0.935 ;
        RECT 2.365 0.765 2.535 1.315 ;
        RECT 2.365 1.145 2.535 1.685 ;
        RECT 2.365 1.285 2.535 1.685 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.595 0.385 0.765 0.555 ;
        RECT 0.595 1.145 0.765 1.315 ;
        RECT 0.595 1.515 0.765 1.685 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.955 1.235 2.125 ;
        RECT 1.435 0.385 1.605 0.555 ;
        RECT 1.435 1.515 1.605 1.685 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 1.955 1.695 2.125 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 1.955 2.155 2.125 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 1.955 2.615 2.125 ;
        RECT 2.725 0.765 2.895 0.935 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 2.905 1.955 3.075 2.125 ;
  END
END knit_buf_4

MACRO knit_decap_2
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_decap_2 ;
  SIZE 0.920 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 0.920 2.125 ;
        RECT 0.505 0.765 0.675 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 0.920 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
        RECT 0.180 0.000 0.350 0.545 ;
      LAYER met1 ;
        RECT 0.000 -0.185 0.920 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 0.920 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 0.860 ;
    END
  END VNB
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
  END
END knit_decap_2

MACRO knit_decap_4
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_decap_4 ;
  SIZE 1.840 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 1.840 2.125 ;
        RECT 0.330 0.765 0.500 2.040 ;
        RECT 0.330 0.765 0.700 1.015 ;
        RECT 0.740 1.285 0.910 2.040 ;
        RECT 1.200 1.285 1.370 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 1.840 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
        RECT 0.200 0.000 0.370 0.595 ;
        RECT 0.660 0.000 0.830 0.595 ;
        RECT 0.870 0.765 1.240 1.015 ;
        RECT 1.070 0.000 1.240 1.015 ;
      LAYER met1 ;
        RECT 0.000 -0.185 1.840 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 1.840 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 0.860 ;
    END
  END VNB
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.955 1.235 2.125 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 1.955 1.695 2.125 ;
  END
END knit_decap_4

MACRO knit_decap_6
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_decap_6 ;
  SIZE 2.760 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 2.760 2.125 ;
        RECT 0.330 0.765 0.500 2.040 ;
        RECT 0.330 0.765 1.160 1.015 ;
        RECT 1.200 1.285 1.370 2.040 ;
        RECT 1.660 1.285 1.830 2.040 ;
        RECT 2.120 1.285 2.290 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 2.760 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.200 0.000 0.370 0.595 ;
        RECT 0.660 0.000 0.830 0.595 ;
        RECT 1.120 0.000 1.290 0.595 ;
        RECT 1.330 0.765 2.160 1.015 ;
        RECT 1.990 0.000 2.160 1.015 ;
      LAYER met1 ;
        RECT 0.000 -0.185 2.760 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 2.760 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 0.860 ;
    END
  END VNB
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.955 1.235 2.125 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 1.955 1.695 2.125 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 1.955 2.155 2.125 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 1.955 2.615 2.125 ;
  END
END knit_decap_6

MACRO knit_decap_9
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_decap_9 ;
  SIZE 4.140 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 4.140 2.125 ;
        RECT 0.330 0.765 0.500 2.040 ;
        RECT 0.330 0.765 1.620 1.015 ;
        RECT 1.660 1.285 1.830 2.040 ;
        RECT 2.120 1.285 2.290 2.040 ;
        RECT 2.580 1.285 2.750 2.040 ;
        RECT 3.040 1.285 3.210 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 4.140 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 4.140 0.085 ;
        RECT 0.200 0.000 0.370 0.595 ;
        RECT 0.660 0.000 0.830 0.595 ;
        RECT 1.120 0.000 1.290 0.595 ;
        RECT 1.580 0.000 1.750 0.595 ;
        RECT 1.790 0.765 3.080 1.015 ;
        RECT 2.910 0.000 3.080 1.015 ;
      LAYER met1 ;
        RECT 0.000 -0.185 4.140 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 4.140 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 0.860 ;
    END
  END VNB
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.955 1.235 2.125 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 1.955 1.695 2.125 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 1.955 2.155 2.125 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 1.955 2.615 2.125 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 2.905 1.955 3.075 2.125 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.365 1.955 3.535 2.125 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 3.825 1.955 3.995 2.125 ;
  END
END knit_decap_9

MACRO knit_diode_2
  CLASS CORE ANTENNACELL ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_diode_2 ;
  SIZE 0.920 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN DIODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.268800 ;
    PORT
      LAYER li1 ;
        RECT 0.205 0.265 0.715 0.595 ;
        RECT 0.375 0.265 0.545 1.615 ;
    END
  END DIODE
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 0.920 2.125 ;
      LAYER met1 ;
        RECT 0.000 1.855 0.920 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.185 0.920 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 0.920 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 0.860 ;
    END
  END VNB
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
  END
END knit_diode_2

MACRO knit_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_fill_1 ;
  SIZE 0.460 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 0.460 2.125 ;
      LAYER met1 ;
        RECT 0.000 1.855 0.460 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.185 0.460 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 0.460 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 0.860 ;
    END
  END VNB
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
  END
END knit_fill_1

MACRO knit_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_fill_2 ;
  SIZE 0.920 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 0.920 2.125 ;
      LAYER met1 ;
        RECT 0.000 1.855 0.920 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.185 0.920 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 0.920 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 0.860 ;
    END
  END VNB
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
  END
END knit_fill_2

MACRO knit_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_fill_4 ;
  SIZE 1.840 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 1.840 2.125 ;
      LAYER met1 ;
        RECT 0.000 1.855 1.840 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.185 1.840 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 1.840 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 0.860 ;
    END
  END VNB
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.955 1.235 2.125 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 1.955 1.695 2.125 ;
  END
END knit_fill_4

MACRO knit_inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_inv_1 ;
  SIZE 1.380 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.145500 ;
    PORT
      LAYER li1 ;
        RECT 0.425 0.765 0.695 1.095 ;
        RECT 0.525 0.765 0.695 1.095 ;
      LAYER met1 ;
        RECT 0.450 0.720 0.770 0.980 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.485000 ;
    PORT
      LAYER li1 ;
        RECT 1.035 0.265 1.205 0.595 ;
        RECT 1.035 0.385 1.205 0.935 ;
        RECT 1.035 0.765 1.205 1.315 ;
        RECT 1.035 1.145 1.205 1.685 ;
        RECT 1.035 1.285 1.205 1.685 ;
      LAYER met1 ;
        RECT 0.960 1.100 1.280 1.360 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 1.380 2.125 ;
        RECT 0.175 1.285 0.345 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 1.380 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.175 0.000 0.345 0.595 ;
      LAYER met1 ;
        RECT 0.000 -0.185 1.380 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 1.380 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 0.860 ;
    END
  END VNB
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.525 0.765 0.695 0.935 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
        RECT 1.035 1.145 1.205 1.315 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.955 1.235 2.125 ;
  END
END knit_inv_1

MACRO knit_inv_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_inv_2 ;
  SIZE 1.840 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.291000 ;
    PORT
      LAYER li1 ;
        RECT 0.325 0.765 0.495 1.095 ;
        RECT 0.325 0.765 0.595 1.095 ;
      LAYER met1 ;
        RECT 0.250 0.720 0.570 0.980 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.576300 ;
    PORT
      LAYER li1 ;
        RECT 0.835 1.285 1.005 1.685 ;
        RECT 0.835 1.515 1.005 1.685 ;
        RECT 1.015 0.265 1.185 0.595 ;
        RECT 1.015 0.385 1.185 0.555 ;
      LAYER met1 ;
        RECT 0.775 0.355 1.065 0.585 ;
        RECT 0.775 0.735 1.065 0.965 ;
        RECT 0.775 1.115 1.065 1.345 ;
        RECT 0.775 1.485 1.065 1.715 ;
        RECT 0.805 0.355 1.035 0.965 ;
        RECT 0.805 0.355 1.215 0.585 ;
        RECT 0.805 0.735 1.035 1.345 ;
        RECT 0.805 1.115 1.035 1.715 ;
        RECT 0.955 0.355 1.245 0.585 ;
        RECT 0.985 0.355 1.485 0.585 ;
        RECT 1.210 0.340 1.530 0.600 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 1.840 2.125 ;
        RECT 0.175 1.285 0.345 2.040 ;
        RECT 1.495 1.285 1.665 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 1.840 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
        RECT 0.175 0.000 0.345 0.595 ;
        RECT 1.495 0.000 1.665 0.595 ;
      LAYER met1 ;
        RECT 0.000 -0.185 1.840 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 1.840 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 0.860 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 1.285 0.765 1.620 0.935 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.325 0.765 0.495 0.935 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
        RECT 0.835 1.515 1.005 1.685 ;
        RECT 1.015 0.385 1.185 0.555 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.955 1.235 2.125 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 1.955 1.695 2.125 ;
  END
END knit_inv_2

MACRO knit_inv_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_inv_4 ;
  SIZE 2.300 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.582000 ;
    PORT
      LAYER li1 ;
        RECT 1.785 0.765 1.975 1.095 ;
        RECT 1.805 0.765 1.975 1.095 ;
        RECT 1.805 0.765 2.125 0.935 ;
      LAYER met1 ;
        RECT 1.880 0.720 2.200 0.980 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.620800 ;
    PORT
      LAYER li1 ;
        RECT 0.595 0.265 0.765 0.595 ;
        RECT 0.595 0.385 0.765 0.555 ;
        RECT 0.595 1.285 0.765 1.685 ;
        RECT 0.595 1.515 0.765 1.685 ;
        RECT 1.485 0.265 1.655 0.595 ;
        RECT 1.485 0.385 1.655 0.555 ;
        RECT 1.485 1.285 1.655 1.685 ;
        RECT 1.485 1.515 1.655 1.685 ;
      LAYER met1 ;
        RECT 0.470 0.340 0.790 0.600 ;
        RECT 0.515 0.355 0.795 0.585 ;
        RECT 0.535 0.355 0.825 0.585 ;
        RECT 0.535 1.485 0.825 1.715 ;
        RECT 0.565 0.355 1.005 0.585 ;
        RECT 0.565 1.485 1.005 1.715 ;
        RECT 0.745 0.355 1.035 0.585 ;
        RECT 0.745 1.115 1.035 1.345 ;
        RECT 0.745 1.485 1.035 1.715 ;
        RECT 0.775 0.355 1.215 0.585 ;
        RECT 0.775 1.115 1.005 1.715 ;
        RECT 0.775 1.115 1.215 1.345 ;
        RECT 0.775 1.485 1.215 1.715 ;
        RECT 0.955 0.355 1.245 0.585 ;
        RECT 0.955 0.735 1.245 0.965 ;
        RECT 0.955 1.115 1.245 1.345 ;
        RECT 0.955 1.485 1.245 1.715 ;
        RECT 0.985 0.355 1.215 0.965 ;
        RECT 0.985 0.735 1.215 1.345 ;
        RECT 0.985 0.735 1.425 0.965 ;
        RECT 0.985 1.485 1.425 1.715 ;
        RECT 1.165 0.735 1.455 0.965 ;
        RECT 1.165 1.485 1.455 1.715 ;
        RECT 1.195 0.735 1.685 0.965 ;
        RECT 1.195 1.485 1.685 1.715 ;
        RECT 1.425 0.355 1.715 0.585 ;
        RECT 1.425 0.735 1.715 0.965 ;
        RECT 1.425 1.485 1.715 1.715 ;
        RECT 1.455 0.355 1.685 0.965 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 2.300 2.125 ;
        RECT 0.175 1.285 0.345 2.040 ;
        RECT 1.015 1.285 1.185 2.040 ;
        RECT 1.955 1.285 2.125 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 2.300 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.175 0.000 0.345 0.595 ;
        RECT 1.015 0.000 1.185 0.595 ;
        RECT 1.955 0.000 2.125 0.595 ;
      LAYER met1 ;
        RECT 0.000 -0.185 2.300 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 2.300 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 0.860 ;
    END
  END VNB
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.595 0.385 0.765 0.555 ;
        RECT 0.595 1.515 0.765 1.685 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.955 1.235 2.125 ;
        RECT 1.485 0.385 1.655 0.555 ;
        RECT 1.485 1.515 1.655 1.685 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 1.955 1.695 2.125 ;
        RECT 1.955 0.765 2.125 0.935 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 1.955 2.155 2.125 ;
  END
END knit_inv_4

MACRO knit_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_tap_1 ;
  SIZE 0.460 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 0.460 2.125 ;
        RECT 0.145 1.295 0.315 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 0.460 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.145 0.000 0.315 0.570 ;
      LAYER met1 ;
        RECT 0.000 -0.185 0.460 0.185 ;
    END
  END VGND
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
  END
END knit_tap_1

MACRO knit_tap_2
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_tap_2 ;
  SIZE 0.920 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 0.920 2.125 ;
        RECT 0.145 1.295 0.315 2.040 ;
        RECT 0.605 1.295 0.775 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 0.920 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
        RECT 0.145 0.000 0.315 0.570 ;
        RECT 0.605 0.000 0.775 0.570 ;
      LAYER met1 ;
        RECT 0.000 -0.185 0.920 0.185 ;
    END
  END VGND
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
  END
END knit_tap_2

MACRO knit_tap_4
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_tap_4 ;
  SIZE 1.840 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 1.840 2.125 ;
        RECT 0.145 1.295 0.315 2.040 ;
        RECT 0.605 1.295 0.775 2.040 ;
        RECT 1.065 1.295 1.235 2.040 ;
        RECT 1.525 1.295 1.695 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 1.840 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
        RECT 0.145 0.000 0.315 0.570 ;
        RECT 0.605 0.000 0.775 0.570 ;
        RECT 1.065 0.000 1.235 0.570 ;
        RECT 1.525 0.000 1.695 0.570 ;
      LAYER met1 ;
        RECT 0.000 -0.185 1.840 0.185 ;
    END
  END VGND
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.955 1.235 2.125 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 1.955 1.695 2.125 ;
  END
END knit_tap_4

MACRO knit_tie_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_tie_1 ;
  SIZE 1.380 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.294000 ;
    PORT
      LAYER li1 ;
        RECT 0.765 0.765 1.055 1.095 ;
        RECT 0.885 0.765 1.055 1.095 ;
        RECT 0.885 0.765 1.205 0.935 ;
        RECT 1.035 0.765 1.205 1.315 ;
        RECT 1.035 1.145 1.205 1.685 ;
        RECT 1.035 1.285 1.205 1.685 ;
      LAYER met1 ;
        RECT 0.960 1.100 1.280 1.360 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.109200 ;
    PORT
      LAYER li1 ;
        RECT 0.325 0.765 0.495 1.095 ;
        RECT 0.325 0.765 0.595 1.095 ;
        RECT 1.035 0.265 1.205 0.595 ;
        RECT 1.035 0.385 1.205 0.555 ;
      LAYER met1 ;
        RECT 0.325 0.355 0.615 0.585 ;
        RECT 0.325 0.735 0.615 0.965 ;
        RECT 0.355 0.355 0.585 0.965 ;
        RECT 0.355 0.355 1.005 0.585 ;
        RECT 0.745 0.355 1.035 0.585 ;
        RECT 0.765 0.355 1.055 0.585 ;
        RECT 0.795 0.355 1.085 0.585 ;
        RECT 0.810 0.340 1.130 0.600 ;
        RECT 0.855 0.355 1.235 0.585 ;
        RECT 0.975 0.355 1.265 0.585 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 1.380 2.125 ;
        RECT 0.175 1.285 0.345 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 1.380 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.175 0.000 0.345 0.595 ;
      LAYER met1 ;
        RECT 0.000 -0.185 1.380 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 1.380 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 0.860 ;
    END
  END VNB
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.385 0.765 0.555 0.935 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
        RECT 1.035 0.385 1.205 0.555 ;
        RECT 1.035 1.145 1.205 1.315 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.955 1.235 2.125 ;
  END
END knit_tie_1

MACRO knit_tie_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_tie_2 ;
  SIZE 2.300 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.113400 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.285 0.765 1.685 ;
        RECT 0.595 1.515 0.765 1.685 ;
        RECT 1.225 0.765 1.625 0.935 ;
        RECT 1.455 0.765 1.695 0.935 ;
        RECT 1.525 0.765 1.915 0.935 ;
        RECT 1.745 0.765 1.975 0.935 ;
        RECT 1.785 0.765 1.975 1.095 ;
        RECT 1.805 0.765 1.975 1.095 ;
        RECT 1.805 0.765 1.975 1.315 ;
        RECT 1.805 0.765 2.125 0.935 ;
      LAYER met1 ;
        RECT 0.535 1.485 0.825 1.715 ;
        RECT 0.565 1.485 0.945 1.715 ;
        RECT 0.685 1.485 0.975 1.715 ;
        RECT 0.715 1.485 1.005 1.715 ;
        RECT 0.745 0.735 1.035 0.965 ;
        RECT 0.745 1.485 1.035 1.715 ;
        RECT 0.775 0.735 1.215 0.965 ;
        RECT 0.775 1.485 1.215 1.715 ;
        RECT 0.955 0.735 1.245 0.965 ;
        RECT 0.955 1.485 1.245 1.715 ;
        RECT 0.985 1.485 1.365 1.715 ;
        RECT 1.105 0.735 1.395 0.965 ;
        RECT 1.105 1.115 1.395 1.345 ;
        RECT 1.105 1.485 1.395 1.715 ;
        RECT 1.135 0.735 1.365 1.345 ;
        RECT 1.135 0.735 1.425 0.965 ;
        RECT 1.135 1.115 1.365 1.715 ;
        RECT 1.165 0.735 1.455 0.965 ;
        RECT 1.730 1.100 2.050 1.360 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.180600 ;
    PORT
      LAYER li1 ;
        RECT 0.745 0.765 0.915 1.095 ;
        RECT 0.745 0.765 0.935 1.095 ;
        RECT 0.745 0.765 0.975 0.935 ;
        RECT 0.805 0.385 0.975 0.935 ;
        RECT 0.805 0.385 1.185 0.555 ;
        RECT 1.015 0.385 1.335 0.555 ;
        RECT 1.165 0.385 1.395 0.555 ;
        RECT 1.225 0.385 1.625 0.555 ;
        RECT 1.455 0.265 1.625 0.595 ;
        RECT 1.455 0.385 1.695 0.555 ;
      LAYER met1 ;
        RECT 1.465 0.355 1.755 0.585 ;
        RECT 1.495 0.355 1.945 0.585 ;
        RECT 1.670 0.340 1.990 0.600 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 2.300 2.125 ;
        RECT 0.175 1.285 0.345 2.040 ;
        RECT 1.015 1.285 1.185 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 2.300 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.175 0.000 0.345 0.595 ;
        RECT 1.955 0.000 2.125 0.595 ;
      LAYER met1 ;
        RECT 0.000 -0.185 2.300 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 2.300 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 0.860 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 1.805 1.515 2.140 1.685 ;
      LAYER met1 ;
        RECT 0.685 0.355 0.975 0.585 ;
        RECT 0.715 0.355 1.005 0.585 ;
        RECT 0.745 0.355 1.055 0.585 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.595 1.515 0.765 1.685 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.955 1.235 2.125 ;
        RECT 1.225 0.765 1.395 0.935 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 0.385 1.695 0.555 ;
        RECT 1.525 1.955 1.695 2.125 ;
        RECT 1.805 1.145 1.975 1.315 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 1.955 2.155 2.125 ;
  END
END knit_tie_2

MACRO knit_tie_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_tie_4 ;
  SIZE 4.140 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.285600 ;
    PORT
      LAYER li1 ;
        RECT 0.665 0.765 0.835 1.315 ;
        RECT 0.665 0.765 0.935 0.935 ;
        RECT 0.665 1.145 0.835 1.685 ;
        RECT 0.665 1.285 0.835 1.685 ;
        RECT 0.765 0.765 1.115 0.935 ;
        RECT 0.945 0.765 1.415 0.935 ;
        RECT 1.755 1.285 1.925 1.685 ;
        RECT 1.755 1.515 1.925 1.685 ;
        RECT 3.145 0.765 3.335 1.095 ;
        RECT 3.165 0.765 3.335 1.095 ;
      LAYER met1 ;
        RECT 0.590 1.100 0.910 1.360 ;
        RECT 1.185 0.735 1.475 0.965 ;
        RECT 1.215 0.735 1.745 0.965 ;
        RECT 1.485 0.735 1.775 0.965 ;
        RECT 1.515 0.735 1.955 0.965 ;
        RECT 1.695 0.735 1.985 0.965 ;
        RECT 1.695 1.115 1.985 1.345 ;
        RECT 1.695 1.485 1.985 1.715 ;
        RECT 1.725 0.735 1.955 1.345 ;
        RECT 1.725 0.735 2.105 0.965 ;
        RECT 1.725 1.115 1.955 1.715 ;
        RECT 1.845 0.735 2.135 0.965 ;
        RECT 1.875 0.735 2.165 0.965 ;
        RECT 1.905 0.735 2.195 0.965 ;
        RECT 1.905 1.115 2.195 1.345 ;
        RECT 1.905 1.485 2.195 1.715 ;
        RECT 1.935 0.735 2.375 0.965 ;
        RECT 1.935 1.115 2.165 1.715 ;
        RECT 2.115 0.735 2.405 0.965 ;
        RECT 2.145 0.735 2.525 0.965 ;
        RECT 2.265 0.735 2.555 0.965 ;
        RECT 2.295 0.735 2.585 0.965 ;
        RECT 2.325 0.735 2.615 0.965 ;
        RECT 2.355 0.735 2.735 0.965 ;
        RECT 2.475 0.735 2.765 0.965 ;
        RECT 2.505 0.735 2.825 0.965 ;
        RECT 2.565 0.735 2.855 0.965 ;
        RECT 2.595 0.735 2.945 0.965 ;
        RECT 2.685 0.735 2.975 0.965 ;
        RECT 2.715 0.735 3.155 0.965 ;
        RECT 2.895 0.735 3.185 0.965 ;
        RECT 2.925 0.735 3.365 0.965 ;
        RECT 3.105 0.735 3.395 0.965 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.146600 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.265 0.345 0.595 ;
        RECT 0.175 0.385 0.345 0.935 ;
        RECT 0.175 0.765 0.495 0.935 ;
        RECT 0.325 0.385 0.495 0.935 ;
        RECT 0.325 0.385 0.555 0.555 ;
        RECT 0.385 0.385 0.835 0.555 ;
        RECT 0.665 0.385 0.935 0.555 ;
        RECT 0.765 0.385 1.115 0.555 ;
        RECT 0.945 0.385 1.415 0.555 ;
        RECT 1.245 0.385 1.715 0.555 ;
        RECT 1.545 0.385 1.925 0.555 ;
        RECT 1.755 0.385 1.925 0.935 ;
        RECT 1.755 0.765 2.075 0.935 ;
        RECT 1.785 0.765 2.075 1.095 ;
        RECT 1.905 0.765 2.075 1.095 ;
        RECT 1.905 0.765 2.135 0.935 ;
        RECT 1.965 0.765 2.345 0.935 ;
        RECT 2.175 0.765 2.495 0.935 ;
        RECT 2.325 0.765 2.555 0.935 ;
        RECT 2.385 0.765 2.705 0.935 ;
        RECT 2.535 0.765 2.705 1.315 ;
        RECT 2.535 1.145 2.705 1.685 ;
        RECT 2.535 1.515 2.795 1.685 ;
        RECT 2.625 1.515 2.915 1.685 ;
        RECT 2.745 1.515 3.125 1.685 ;
        RECT 2.955 0.265 3.125 0.595 ;
        RECT 2.955 0.385 3.125 0.555 ;
        RECT 2.955 1.515 3.335 1.685 ;
        RECT 3.165 1.515 3.545 1.685 ;
        RECT 3.375 1.515 3.755 1.685 ;
        RECT 3.585 1.515 3.815 1.685 ;
        RECT 3.645 1.515 3.965 1.685 ;
        RECT 3.795 0.265 3.965 0.595 ;
        RECT 3.795 0.385 3.965 0.935 ;
        RECT 3.795 0.765 3.965 1.315 ;
        RECT 3.795 1.145 3.965 1.685 ;
      LAYER met1 ;
        RECT 0.100 0.720 0.420 0.980 ;
        RECT 2.115 0.355 2.405 0.585 ;
        RECT 2.145 0.355 2.525 0.585 ;
        RECT 2.265 0.355 2.555 0.585 ;
        RECT 2.325 0.355 2.615 0.585 ;
        RECT 2.355 0.355 2.735 0.585 ;
        RECT 2.475 0.355 2.765 0.585 ;
        RECT 2.565 0.355 2.855 0.585 ;
        RECT 2.595 0.355 2.945 0.585 ;
        RECT 2.685 0.355 2.975 0.585 ;
        RECT 2.895 0.355 3.185 0.585 ;
        RECT 2.925 0.355 3.365 0.585 ;
        RECT 3.105 0.355 3.395 0.585 ;
        RECT 3.135 0.355 3.575 0.585 ;
        RECT 3.315 0.355 3.605 0.585 ;
        RECT 3.345 0.355 3.785 0.585 ;
        RECT 3.525 0.355 3.815 0.585 ;
        RECT 3.555 0.355 3.845 0.585 ;
        RECT 3.585 0.355 3.875 0.585 ;
        RECT 3.615 0.355 3.995 0.585 ;
        RECT 3.735 0.355 4.025 0.585 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 4.140 2.125 ;
        RECT 0.175 1.285 0.345 2.040 ;
        RECT 1.245 1.285 1.415 2.040 ;
        RECT 2.175 1.285 2.345 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 4.140 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 4.140 0.085 ;
        RECT 2.535 0.000 2.705 0.595 ;
        RECT 3.375 0.000 3.545 0.595 ;
      LAYER met1 ;
        RECT 0.000 -0.185 4.140 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 4.140 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 0.860 ;
    END
  END VNB
  OBS
      LAYER met1 ;
        RECT 1.185 0.355 1.475 0.585 ;
        RECT 1.215 0.355 1.745 0.585 ;
        RECT 1.485 0.355 1.775 0.585 ;
        RECT 3.525 1.115 3.815 1.345 ;
        RECT 3.555 1.115 3.845 1.345 ;
        RECT 3.585 1.115 3.895 1.345 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.175 0.765 0.345 0.935 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.955 0.775 2.125 ;
        RECT 0.665 1.145 0.835 1.315 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.955 1.235 2.125 ;
        RECT 1.245 0.765 1.415 0.935 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 1.955 1.695 2.125 ;
        RECT 1.755 1.515 1.925 1.685 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 1.955 2.155 2.125 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 1.955 2.615 2.125 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 2.905 1.955 3.075 2.125 ;
        RECT 2.955 0.385 3.125 0.555 ;
        RECT 3.165 0.765 3.335 0.935 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.365 1.955 3.535 2.125 ;
        RECT 3.795 0.385 3.965 0.555 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 3.825 1.955 3.995 2.125 ;
  END
END knit_tie_4

END LIBRARY
