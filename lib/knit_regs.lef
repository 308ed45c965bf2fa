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
        RECT 0.540 0.425 0.740 0.765 ;
        RECT 0.540 0.765 0.910 1.015 ;
        RECT 0.540 1.015 0.740 1.615 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.494700 ;
    PORT
      LAYER li1 ;
        RECT 1.620 0.265 1.790 1.615 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 2.300 2.125 ;
        RECT 0.910 1.285 1.080 2.040 ;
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
        RECT 0.910 0.000 1.080 0.595 ;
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
        RECT 0.200 0.265 0.370 1.615 ;
        RECT 1.080 0.765 1.450 1.015 ;
      LAYER met1 ;
        RECT 0.170 0.325 1.380 0.615 ;
        RECT 1.150 0.325 1.380 1.075 ;
  END
END knit_buf_1

MACRO knit_buf_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_buf_2 ;
  SIZE 2.760 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.145500 ;
    PORT
      LAYER li1 ;
        RECT 0.540 0.425 0.740 0.765 ;
        RECT 0.540 0.765 0.910 1.015 ;
        RECT 0.540 1.015 0.740 1.615 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.378300 ;
    PORT
      LAYER li1 ;
        RECT 1.450 0.265 1.620 0.595 ;
        RECT 1.450 1.285 1.620 1.615 ;
      LAYER met1 ;
        RECT 1.420 0.325 1.650 1.595 ;
        RECT 1.420 0.325 1.710 0.615 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 2.760 2.125 ;
        RECT 0.910 1.285 1.080 2.040 ;
        RECT 1.950 1.285 2.120 2.040 ;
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
        RECT 0.910 0.000 1.080 0.595 ;
        RECT 1.950 0.000 2.120 0.595 ;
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
      LAYER li1 ;
        RECT 0.200 0.265 0.370 1.615 ;
        RECT 1.080 0.765 1.990 1.015 ;
      LAYER met1 ;
        RECT 0.170 0.325 1.280 0.615 ;
        RECT 1.050 0.325 1.280 1.075 ;
  END
END knit_buf_2

MACRO knit_buf_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_buf_4 ;
  SIZE 4.140 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.291000 ;
    PORT
      LAYER li1 ;
        RECT 0.085 0.765 1.240 1.015 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.756600 ;
    PORT
      LAYER li1 ;
        RECT 1.780 0.265 1.950 0.595 ;
        RECT 1.780 1.285 1.950 1.615 ;
        RECT 2.860 0.265 3.030 0.595 ;
        RECT 2.860 1.285 3.030 1.615 ;
      LAYER met1 ;
        RECT 1.750 0.325 1.980 1.595 ;
        RECT 1.750 0.325 3.060 0.615 ;
        RECT 2.830 0.325 3.060 1.595 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 4.140 2.125 ;
        RECT 0.200 1.285 0.370 2.040 ;
        RECT 1.240 1.285 1.410 2.040 ;
        RECT 2.320 1.285 2.490 2.040 ;
        RECT 3.360 1.285 3.530 2.040 ;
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
        RECT 1.240 0.000 1.410 0.595 ;
        RECT 2.320 0.000 2.490 0.595 ;
        RECT 3.360 0.000 3.530 0.595 ;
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
      LAYER li1 ;
        RECT 0.700 0.265 0.870 0.595 ;
        RECT 0.700 1.285 0.870 1.615 ;
        RECT 1.410 0.765 3.400 1.015 ;
      LAYER met1 ;
        RECT 0.670 0.325 0.900 1.595 ;
        RECT 0.670 0.325 1.610 0.615 ;
        RECT 1.380 0.325 1.610 1.075 ;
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
        RECT 0.085 0.765 0.700 1.015 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.494700 ;
    PORT
      LAYER li1 ;
        RECT 0.870 0.265 1.040 1.615 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 1.380 2.125 ;
        RECT 0.200 1.285 0.370 2.040 ;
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
        RECT 0.200 0.000 0.370 0.595 ;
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
        RECT 0.085 0.765 1.755 1.015 ;
        RECT 1.540 0.425 1.755 0.765 ;
        RECT 1.540 1.015 1.755 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.378300 ;
    PORT
      LAYER li1 ;
        RECT 0.700 0.265 0.870 0.595 ;
        RECT 0.700 1.285 0.870 1.615 ;
      LAYER met1 ;
        RECT 0.670 0.325 0.900 1.595 ;
        RECT 0.670 0.325 0.960 0.615 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 1.840 2.125 ;
        RECT 0.200 1.285 0.370 2.040 ;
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
        RECT 1.200 0.000 1.370 0.595 ;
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
END knit_inv_2

MACRO knit_inv_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_inv_4 ;
  SIZE 2.760 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.582000 ;
    PORT
      LAYER li1 ;
        RECT 0.085 0.765 2.675 1.015 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.756600 ;
    PORT
      LAYER li1 ;
        RECT 0.700 0.265 0.870 0.595 ;
        RECT 0.700 1.285 0.870 1.615 ;
        RECT 1.780 0.265 1.950 0.595 ;
        RECT 1.780 1.285 1.950 1.615 ;
      LAYER met1 ;
        RECT 0.670 0.325 0.900 1.595 ;
        RECT 0.670 0.325 1.980 0.615 ;
        RECT 1.750 0.325 1.980 1.595 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 2.760 2.125 ;
        RECT 0.200 1.285 0.370 2.040 ;
        RECT 1.240 1.285 1.410 2.040 ;
        RECT 2.280 1.285 2.450 2.040 ;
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
        RECT 1.240 0.000 1.410 0.595 ;
        RECT 2.280 0.000 2.450 0.595 ;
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
END knit_tap_4

MACRO knit_tie_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_tie_1 ;
  SIZE 1.840 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.085 0.765 0.700 1.015 ;
        RECT 1.200 1.285 1.370 1.615 ;
      LAYER met1 ;
        RECT 0.400 0.785 0.630 1.595 ;
        RECT 0.400 1.305 1.400 1.595 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.660 0.265 0.830 0.595 ;
        RECT 0.870 0.765 1.755 1.015 ;
        RECT 1.540 0.425 1.755 0.765 ;
        RECT 1.540 1.015 1.755 1.615 ;
      LAYER met1 ;
        RECT 0.630 0.325 1.170 0.615 ;
        RECT 0.940 0.325 1.170 1.075 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 1.840 2.125 ;
        RECT 0.740 1.285 0.910 2.040 ;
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
END knit_tie_1

MACRO knit_tie_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_tie_2 ;
  SIZE 2.760 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.163800 ;
    PORT
      LAYER li1 ;
        RECT 0.085 0.765 1.240 1.015 ;
        RECT 1.780 1.285 1.950 1.615 ;
      LAYER met1 ;
        RECT 0.400 0.785 0.630 1.595 ;
        RECT 0.400 1.305 1.980 1.595 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.163800 ;
    PORT
      LAYER li1 ;
        RECT 0.700 0.265 0.870 0.595 ;
        RECT 1.410 0.765 2.675 1.015 ;
      LAYER met1 ;
        RECT 0.670 0.325 1.710 0.615 ;
        RECT 1.480 0.325 1.710 1.075 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 2.760 2.125 ;
        RECT 1.280 1.285 1.450 2.040 ;
        RECT 2.280 1.285 2.450 2.040 ;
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
        RECT 1.200 0.000 1.370 0.595 ;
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
END knit_tie_2

MACRO knit_tie_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN knit_tie_4 ;
  SIZE 5.060 BY 2.040 ;
  SYMMETRY X Y ;
  SITE knit_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.327600 ;
    PORT
      LAYER li1 ;
        RECT 0.085 0.765 2.320 1.015 ;
        RECT 2.860 1.285 3.030 1.615 ;
        RECT 3.940 1.285 4.110 1.615 ;
      LAYER met1 ;
        RECT 0.400 0.785 0.630 1.595 ;
        RECT 0.400 1.305 4.140 1.595 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.327600 ;
    PORT
      LAYER li1 ;
        RECT 0.700 0.265 0.870 0.595 ;
        RECT 1.780 0.265 1.950 0.595 ;
        RECT 2.490 0.765 4.975 1.015 ;
        RECT 4.780 0.425 4.975 0.765 ;
        RECT 4.780 1.015 4.975 1.615 ;
      LAYER met1 ;
        RECT 0.670 0.325 2.790 0.615 ;
        RECT 2.560 0.325 2.790 1.075 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 1.955 5.060 2.125 ;
        RECT 2.360 1.285 2.530 2.040 ;
        RECT 3.400 1.285 3.570 2.040 ;
        RECT 4.440 1.285 4.610 2.040 ;
      LAYER met1 ;
        RECT 0.000 1.855 5.060 2.225 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 5.060 0.085 ;
        RECT 0.200 0.000 0.370 0.595 ;
        RECT 1.240 0.000 1.410 0.595 ;
        RECT 2.280 0.000 2.450 0.595 ;
      LAYER met1 ;
        RECT 0.000 -0.185 5.060 0.185 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.030 5.060 2.230 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 0.860 ;
    END
  END VNB
END knit_tie_4

END LIBRARY
