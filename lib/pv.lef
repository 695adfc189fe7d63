VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE pavel_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.380 ;
END pavel_site

MACRO pv_and2_1
  CLASS CORE ;
  FOREIGN pv_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.355 1.095 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.025 0.765 1.235 1.095 ;
    END
  END B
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
        RECT 0.000 0.000 2.300 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 2.490 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.300 2.620 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.955 0.280 2.155 2.015 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 2.295 2.300 2.465 ;
      RECT 0.105 0.360 0.775 0.530 ;
      RECT 0.105 1.765 0.435 2.380 ;
      RECT 0.605 0.280 0.775 2.015 ;
      RECT 0.605 1.335 1.785 1.505 ;
      RECT 1.155 0.000 1.485 0.530 ;
      RECT 1.155 1.765 1.485 2.380 ;
      RECT 1.615 0.870 1.785 1.200 ;
      RECT 1.615 0.870 1.785 1.505 ;
  END
END pv_and2_1

MACRO pv_aoi21_1
  CLASS CORE ;
  FOREIGN pv_aoi21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.355 1.095 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 0.870 ;
        RECT 0.605 0.870 0.985 1.200 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.445 0.765 1.695 1.095 ;
    END
  END B1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 2.030 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.445 1.335 1.615 2.015 ;
        RECT 1.615 1.685 1.695 2.015 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 2.295 1.840 2.465 ;
      RECT 0.105 0.000 0.435 0.530 ;
      RECT 0.105 1.415 1.275 1.585 ;
      RECT 0.185 1.415 0.355 2.015 ;
      RECT 0.525 1.765 0.855 2.380 ;
      RECT 1.025 0.280 1.195 0.650 ;
      RECT 1.025 1.415 1.195 2.015 ;
      RECT 1.365 0.000 1.695 0.530 ;
    LAYER met1 ;
      RECT 0.995 0.380 1.225 1.575 ;
      RECT 0.995 1.285 1.645 1.575 ;
  END
END pv_aoi21_1

MACRO pv_buf_2
  CLASS CORE ;
  FOREIGN pv_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.355 1.095 ;
    END
  END A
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
        RECT 0.000 0.000 2.760 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 2.950 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.760 2.620 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.280 2.155 2.015 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 0.000 2.295 2.760 2.465 ;
      RECT 0.105 0.000 0.435 0.530 ;
      RECT 0.105 1.765 0.435 2.380 ;
      RECT 0.605 0.280 0.775 2.015 ;
      RECT 0.605 0.870 1.715 1.200 ;
      RECT 0.945 0.000 1.275 0.530 ;
      RECT 0.945 1.765 1.275 2.380 ;
      RECT 1.465 0.000 1.795 0.530 ;
      RECT 1.465 1.765 1.795 2.380 ;
      RECT 1.545 0.870 1.715 1.200 ;
      RECT 2.325 0.000 2.655 0.530 ;
      RECT 2.325 1.765 2.655 2.380 ;
  END
END pv_buf_2

MACRO pv_buf_4
  CLASS CORE ;
  FOREIGN pv_buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.355 1.095 ;
    END
  END A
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
        RECT 0.000 0.000 3.220 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 3.410 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.220 2.620 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.545 0.280 1.715 2.015 ;
        RECT 1.545 1.105 2.555 1.275 ;
        RECT 2.385 0.280 2.555 2.015 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 0.000 2.295 3.220 2.465 ;
      RECT 0.105 0.000 0.435 0.530 ;
      RECT 0.105 1.765 0.435 2.380 ;
      RECT 0.605 0.280 0.775 2.015 ;
      RECT 0.605 0.870 1.295 1.200 ;
      RECT 1.045 0.000 1.375 0.530 ;
      RECT 1.045 1.765 1.375 2.380 ;
      RECT 1.125 0.870 1.295 1.200 ;
      RECT 1.885 0.000 2.215 0.530 ;
      RECT 1.885 1.765 2.215 2.380 ;
      RECT 2.725 0.000 3.055 0.530 ;
      RECT 2.725 1.765 3.055 2.380 ;
  END
END pv_buf_4

MACRO pv_decap_4
  CLASS CORE SPACER ;
  FOREIGN pv_decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 2.030 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 2.295 1.840 2.465 ;
      RECT 0.105 0.000 0.435 0.530 ;
      RECT 0.405 0.870 0.575 1.200 ;
      RECT 0.405 1.200 0.575 2.380 ;
      RECT 0.540 1.765 0.870 2.380 ;
      RECT 0.975 0.000 1.305 0.530 ;
      RECT 1.270 0.000 1.440 0.765 ;
      RECT 1.270 0.765 1.440 1.095 ;
      RECT 1.410 1.765 1.740 2.380 ;
  END
END pv_decap_4

MACRO pv_eta_csgc
  CLASS CORE ;
  FOREIGN pv_eta_csgc ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.355 1.095 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.985 1.095 ;
    END
  END B
  PIN CTLI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.495 0.765 1.695 1.095 ;
    END
  END CTLI
  PIN CTLO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.315 0.360 2.615 1.935 ;
    END
  END CTLO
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
        RECT 0.000 0.000 2.760 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 2.950 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.760 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 0.000 2.295 2.760 2.465 ;
      RECT 0.105 0.000 0.435 0.530 ;
      RECT 0.105 1.765 1.275 1.935 ;
      RECT 0.525 1.415 2.145 1.585 ;
      RECT 0.945 0.360 1.325 0.530 ;
      RECT 1.155 0.360 1.325 1.585 ;
      RECT 1.625 0.000 1.955 0.530 ;
      RECT 1.625 1.765 1.955 2.380 ;
      RECT 1.975 0.765 2.145 1.585 ;
      RECT 2.125 0.360 2.485 0.530 ;
      RECT 2.125 1.765 2.485 1.935 ;
  END
END pv_eta_csgc

MACRO pv_eta_xor
  CLASS CORE ;
  FOREIGN pv_eta_xor ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.275 0.765 3.535 1.095 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.245 0.765 4.455 1.095 ;
        RECT 4.285 0.765 4.455 1.955 ;
    END
  END B
  PIN CTL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.935 0.765 1.235 1.095 ;
    END
  END CTL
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
        RECT 0.000 0.000 5.980 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 6.170 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 5.980 2.620 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.955 0.280 2.155 0.610 ;
        RECT 2.085 0.280 2.255 2.015 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.980 0.085 ;
      RECT 0.000 2.295 5.980 2.465 ;
      RECT 0.095 0.000 0.425 0.530 ;
      RECT 0.095 1.765 0.425 2.380 ;
      RECT 0.595 0.280 0.765 2.015 ;
      RECT 0.595 1.265 1.915 1.435 ;
      RECT 1.115 1.685 1.285 2.015 ;
      RECT 1.455 1.765 1.785 2.380 ;
      RECT 1.535 0.280 1.705 0.610 ;
      RECT 1.745 0.870 1.915 1.435 ;
      RECT 1.955 1.685 2.255 2.015 ;
      RECT 2.475 0.280 2.645 0.610 ;
      RECT 2.725 0.870 2.895 1.415 ;
      RECT 2.985 0.000 3.315 0.530 ;
      RECT 3.065 1.335 3.235 1.665 ;
      RECT 3.065 1.335 4.075 1.505 ;
      RECT 3.445 0.780 3.965 0.950 ;
      RECT 3.485 1.685 3.655 2.015 ;
      RECT 3.905 0.280 4.075 0.610 ;
      RECT 3.905 1.335 4.075 1.665 ;
      RECT 4.625 0.000 4.955 0.530 ;
      RECT 4.625 1.415 5.295 1.585 ;
      RECT 5.125 0.280 5.295 1.585 ;
      RECT 5.465 0.000 5.795 0.530 ;
      RECT 5.465 0.765 5.635 1.095 ;
      RECT 5.465 1.765 5.795 2.380 ;
    LAYER met1 ;
      RECT 1.055 1.735 1.345 1.965 ;
      RECT 1.055 1.735 3.715 1.965 ;
      RECT 1.475 0.380 1.765 0.610 ;
      RECT 1.505 0.380 1.735 1.045 ;
      RECT 1.505 0.905 2.675 1.045 ;
      RECT 2.415 0.380 2.705 0.610 ;
      RECT 2.415 0.380 4.135 0.520 ;
      RECT 2.445 0.380 2.675 1.045 ;
      RECT 2.695 1.185 2.925 1.475 ;
      RECT 2.695 1.245 5.325 1.385 ;
      RECT 3.425 1.735 3.715 1.965 ;
      RECT 3.735 0.750 4.025 0.980 ;
      RECT 3.735 0.750 5.695 0.980 ;
      RECT 3.845 0.380 4.135 0.610 ;
      RECT 5.095 1.185 5.325 1.475 ;
      RECT 5.405 0.750 5.695 0.980 ;
  END
END pv_eta_xor

MACRO pv_fa_9t
  CLASS CORE ;
  FOREIGN pv_fa_9t ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.700 4.455 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.900 2.155 2.015 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.085 0.280 0.255 1.540 ;
        RECT 0.085 0.280 0.445 0.610 ;
        RECT 0.085 1.370 1.075 1.540 ;
        RECT 0.905 0.870 1.075 1.540 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.405 0.280 2.575 2.015 ;
        RECT 2.405 1.785 2.615 1.955 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.625 0.280 4.795 2.015 ;
        RECT 4.625 1.785 4.915 1.955 ;
    END
  END S
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 5.250 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 5.060 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.060 0.085 ;
      RECT 0.000 2.295 5.060 2.465 ;
      RECT 0.195 1.765 0.525 2.380 ;
      RECT 0.425 0.870 0.595 1.200 ;
      RECT 0.695 0.280 0.865 0.610 ;
      RECT 1.035 1.765 1.695 1.935 ;
      RECT 1.115 0.280 1.415 0.610 ;
      RECT 1.245 0.280 1.415 1.080 ;
      RECT 1.245 0.900 2.155 1.080 ;
      RECT 1.985 0.280 2.155 0.610 ;
      RECT 2.745 0.765 3.125 1.095 ;
      RECT 2.955 0.280 3.125 2.015 ;
      RECT 2.955 1.345 4.095 1.515 ;
      RECT 3.295 0.000 3.625 0.530 ;
      RECT 3.295 0.765 3.965 1.095 ;
      RECT 3.295 1.765 3.625 2.380 ;
      RECT 3.795 0.360 3.965 1.095 ;
      RECT 3.845 0.360 4.175 0.530 ;
      RECT 3.925 1.335 4.095 1.665 ;
    LAYER met1 ;
      RECT 0.395 0.840 0.625 1.130 ;
      RECT 0.395 0.840 1.445 1.130 ;
      RECT 0.635 0.380 0.925 0.610 ;
      RECT 0.635 0.380 1.725 0.610 ;
      RECT 1.215 0.840 1.445 1.130 ;
      RECT 1.495 1.705 1.725 1.995 ;
      RECT 1.585 0.380 1.725 1.995 ;
      RECT 1.585 0.895 3.525 1.125 ;
      RECT 1.955 0.380 2.185 0.670 ;
      RECT 1.955 0.380 4.515 0.610 ;
      RECT 3.235 0.895 3.525 1.125 ;
      RECT 4.225 0.380 4.515 0.905 ;
      RECT 4.225 0.675 4.515 0.905 ;
  END
END pv_fa_9t

MACRO pv_fa_ama1
  CLASS CORE ;
  FOREIGN pv_fa_ama1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.765 2.615 1.095 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.875 0.765 3.995 0.935 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.175 0.765 5.835 0.935 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.280 0.355 2.015 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.345 1.105 6.755 1.275 ;
    END
  END S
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
        RECT 0.000 0.000 6.900 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 7.090 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 6.900 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 6.900 0.085 ;
      RECT 0.000 2.295 6.900 2.465 ;
      RECT 0.525 0.000 0.855 0.530 ;
      RECT 0.525 0.765 0.695 1.585 ;
      RECT 0.525 1.415 2.365 1.585 ;
      RECT 0.525 1.765 0.855 2.380 ;
      RECT 1.005 0.765 1.175 1.095 ;
      RECT 1.265 1.765 2.785 1.935 ;
      RECT 1.345 0.280 1.515 1.585 ;
      RECT 1.685 0.870 1.855 1.200 ;
      RECT 2.455 0.000 2.785 0.530 ;
      RECT 3.095 0.360 3.475 0.580 ;
      RECT 3.095 1.415 4.185 1.585 ;
      RECT 3.515 1.765 3.845 2.380 ;
      RECT 3.805 0.765 3.975 1.095 ;
      RECT 3.935 0.360 4.525 0.530 ;
      RECT 4.015 1.335 4.185 1.665 ;
      RECT 4.355 0.360 4.525 1.585 ;
      RECT 4.355 1.415 6.175 1.585 ;
      RECT 4.695 0.280 4.865 0.610 ;
      RECT 4.695 0.870 4.865 1.200 ;
      RECT 5.175 0.765 5.345 1.095 ;
      RECT 5.245 0.000 5.575 0.530 ;
      RECT 5.245 1.765 5.575 2.380 ;
      RECT 6.005 0.870 6.175 1.585 ;
      RECT 6.345 0.280 6.515 2.015 ;
    LAYER met1 ;
      RECT 0.945 0.380 1.235 1.045 ;
      RECT 0.945 0.380 3.105 0.595 ;
      RECT 1.625 1.000 1.915 2.000 ;
      RECT 1.625 1.770 5.405 2.000 ;
      RECT 2.055 1.105 2.345 1.615 ;
      RECT 2.055 1.105 4.925 1.335 ;
      RECT 2.815 0.380 3.105 0.965 ;
      RECT 3.245 0.380 3.535 0.610 ;
      RECT 3.245 0.380 4.925 0.595 ;
      RECT 4.635 0.380 4.925 0.610 ;
      RECT 4.635 1.000 4.925 1.335 ;
      RECT 5.115 0.815 5.405 2.000 ;
  END
END pv_fa_ama1

MACRO pv_fa_ama2
  CLASS CORE ;
  FOREIGN pv_fa_ama2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.155 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.870 0.565 1.275 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.605 0.765 3.995 1.095 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.505 0.765 5.095 1.095 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.345 1.105 5.835 1.275 ;
    END
  END S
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
        RECT 0.000 0.000 5.980 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 6.170 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 5.980 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.980 0.085 ;
      RECT 0.000 2.295 5.980 2.465 ;
      RECT 0.105 0.000 0.435 0.530 ;
      RECT 0.105 1.765 0.435 2.380 ;
      RECT 0.395 0.870 0.565 1.585 ;
      RECT 0.395 1.415 1.800 1.585 ;
      RECT 0.605 1.765 0.935 1.935 ;
      RECT 0.685 0.280 0.855 0.610 ;
      RECT 1.105 0.000 1.435 0.530 ;
      RECT 1.105 1.765 1.435 2.380 ;
      RECT 1.185 0.765 2.155 1.095 ;
      RECT 1.525 1.445 2.495 1.615 ;
      RECT 2.325 0.765 2.495 1.615 ;
      RECT 2.665 0.280 2.835 2.015 ;
      RECT 2.665 1.415 4.335 1.585 ;
      RECT 3.005 1.765 3.335 1.935 ;
      RECT 3.085 0.280 3.255 0.610 ;
      RECT 3.525 0.000 3.855 0.530 ;
      RECT 3.525 1.765 3.855 2.380 ;
      RECT 4.165 0.765 4.335 1.585 ;
      RECT 4.295 0.360 4.675 0.530 ;
      RECT 4.295 1.765 4.675 1.935 ;
      RECT 4.505 0.360 4.675 1.935 ;
      RECT 4.845 0.000 5.175 0.530 ;
      RECT 4.845 1.765 5.175 2.380 ;
      RECT 5.345 0.280 5.515 2.015 ;
    LAYER met1 ;
      RECT 0.625 0.380 3.315 0.610 ;
      RECT 0.625 1.735 3.315 1.965 ;
  END
END pv_fa_ama2

MACRO pv_fa_ama3
  CLASS CORE ;
  FOREIGN pv_fa_ama3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.355 1.095 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.495 0.765 1.695 1.095 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.985 1.095 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.315 0.765 2.905 1.095 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.155 1.105 3.535 1.275 ;
    END
  END S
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
        RECT 0.000 0.000 3.680 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 3.870 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.680 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.000 2.295 3.680 2.465 ;
      RECT 0.105 0.000 0.435 0.530 ;
      RECT 0.105 1.765 1.275 1.935 ;
      RECT 0.525 1.415 2.145 1.585 ;
      RECT 0.945 0.360 1.325 0.530 ;
      RECT 1.155 0.360 1.325 1.585 ;
      RECT 1.625 0.000 1.955 0.530 ;
      RECT 1.625 1.765 1.955 2.380 ;
      RECT 1.975 0.765 2.145 1.585 ;
      RECT 2.125 0.360 2.485 0.530 ;
      RECT 2.125 1.765 2.485 1.935 ;
      RECT 2.315 0.360 2.485 1.935 ;
      RECT 2.655 0.000 2.985 0.530 ;
      RECT 2.655 1.765 2.985 2.380 ;
      RECT 3.155 0.280 3.325 2.015 ;
  END
END pv_fa_ama3

MACRO pv_fa_ama4
  CLASS CORE ;
  FOREIGN pv_fa_ama4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.870 1.745 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.375 1.275 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.765 3.535 1.095 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.135 1.765 0.465 2.015 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.185 0.360 4.455 1.935 ;
    END
  END S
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
        RECT 0.000 0.000 4.600 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 4.790 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 4.600 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.600 0.085 ;
      RECT 0.000 2.295 4.600 2.465 ;
      RECT 0.085 0.360 0.255 1.935 ;
      RECT 0.135 0.360 0.465 0.530 ;
      RECT 0.425 0.870 1.225 1.200 ;
      RECT 0.635 0.000 0.805 0.610 ;
      RECT 0.635 1.685 0.805 2.380 ;
      RECT 1.055 0.280 1.225 2.015 ;
      RECT 1.575 0.280 1.745 0.610 ;
      RECT 1.915 1.765 2.245 2.380 ;
      RECT 2.545 0.280 2.715 1.585 ;
      RECT 2.545 1.415 4.015 1.585 ;
      RECT 2.885 0.870 3.055 1.200 ;
      RECT 2.935 0.280 3.265 0.610 ;
      RECT 3.495 0.000 3.825 0.530 ;
      RECT 3.495 1.765 3.825 2.380 ;
      RECT 3.845 0.765 4.015 1.585 ;
      RECT 3.995 0.360 4.185 0.530 ;
      RECT 3.995 1.765 4.185 1.935 ;
    LAYER met1 ;
      RECT 0.995 1.735 3.085 1.965 ;
      RECT 1.515 0.380 3.165 0.610 ;
      RECT 2.855 0.890 3.085 1.965 ;
  END
END pv_fa_ama4

MACRO pv_fa_ama5
  CLASS CORE ;
  FOREIGN pv_fa_ama5 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.345 1.095 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 0.765 3.125 1.095 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.020 3.535 1.360 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.785 1.315 1.955 ;
        RECT 1.145 0.280 1.315 2.015 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.280 2.155 2.015 ;
    END
  END S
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
        RECT 0.000 0.000 3.680 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 3.870 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.680 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.000 2.295 3.680 2.465 ;
      RECT 0.095 0.000 0.425 0.530 ;
      RECT 0.095 1.765 0.425 2.380 ;
      RECT 0.595 0.280 0.765 2.015 ;
      RECT 0.595 0.765 0.975 1.095 ;
      RECT 0.805 0.765 0.975 1.095 ;
      RECT 1.485 0.000 1.815 0.530 ;
      RECT 1.485 1.765 1.815 2.380 ;
      RECT 2.325 0.765 2.495 1.095 ;
      RECT 2.325 0.765 2.705 1.095 ;
      RECT 2.535 0.280 2.705 2.015 ;
      RECT 2.875 0.000 3.205 0.530 ;
      RECT 2.875 1.765 3.205 2.380 ;
  END
END pv_fa_ama5

MACRO pv_fill_1
  CLASS CORE SPACER ;
  FOREIGN pv_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 0.650 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.460 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 2.295 0.460 2.465 ;
  END
END pv_fill_1

MACRO pv_fill_2
  CLASS CORE SPACER ;
  FOREIGN pv_fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 1.110 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.920 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.920 0.085 ;
      RECT 0.000 2.295 0.920 2.465 ;
  END
END pv_fill_2

MACRO pv_fill_4
  CLASS CORE SPACER ;
  FOREIGN pv_fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 2.030 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 2.295 1.840 2.465 ;
  END
END pv_fill_4

MACRO pv_ha
  CLASS CORE ;
  FOREIGN pv_ha ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.945 0.765 1.275 1.015 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 0.765 0.435 1.015 ;
    END
  END B
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.105 3.615 1.585 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.165 1.335 4.495 2.015 ;
    END
  END S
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
        RECT 0.000 0.000 4.600 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 4.790 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 4.600 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.600 0.085 ;
      RECT 0.000 2.295 4.600 2.465 ;
      RECT 0.105 0.360 0.775 0.530 ;
      RECT 0.105 1.765 0.435 2.380 ;
      RECT 0.185 0.765 0.355 1.595 ;
      RECT 0.525 1.415 0.855 1.585 ;
      RECT 0.525 1.415 2.245 1.585 ;
      RECT 0.605 0.360 0.775 1.585 ;
      RECT 0.945 0.000 1.275 0.530 ;
      RECT 0.945 1.765 1.275 2.380 ;
      RECT 1.445 0.280 1.615 0.610 ;
      RECT 1.575 0.845 1.905 1.015 ;
      RECT 1.785 0.000 2.115 0.530 ;
      RECT 1.785 1.765 2.295 1.935 ;
      RECT 2.075 0.845 2.245 1.585 ;
      RECT 2.075 0.845 2.905 1.015 ;
      RECT 2.445 0.360 2.775 0.580 ;
      RECT 2.525 1.335 2.695 1.665 ;
      RECT 2.525 1.415 3.615 1.585 ;
      RECT 2.655 0.845 2.985 1.015 ;
      RECT 2.875 1.765 3.205 2.380 ;
      RECT 2.955 0.000 3.125 0.610 ;
      RECT 3.445 0.765 3.615 1.585 ;
      RECT 3.635 0.360 3.965 0.580 ;
      RECT 3.785 0.765 4.095 1.095 ;
      RECT 4.165 0.000 4.335 0.610 ;
    LAYER met1 ;
      RECT 0.125 1.735 1.855 1.965 ;
      RECT 0.155 1.335 0.385 1.965 ;
      RECT 1.385 0.380 2.325 0.610 ;
      RECT 1.625 0.785 1.855 1.965 ;
      RECT 2.065 0.380 2.325 1.965 ;
      RECT 2.065 1.735 4.000 1.965 ;
      RECT 2.465 0.380 2.755 0.610 ;
      RECT 2.495 0.380 2.725 1.585 ;
      RECT 3.655 0.380 4.525 0.610 ;
      RECT 3.770 0.785 4.000 1.965 ;
      RECT 4.295 0.380 4.525 1.585 ;
  END
END pv_ha

MACRO pv_inv_1
  CLASS CORE ;
  FOREIGN pv_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.355 1.095 ;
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
        RECT 0.000 0.000 1.380 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 1.570 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.280 0.775 2.015 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 2.295 1.380 2.465 ;
      RECT 0.105 0.000 0.435 0.530 ;
      RECT 0.105 1.765 0.435 2.380 ;
  END
END pv_inv_1

MACRO pv_inv_2
  CLASS CORE ;
  FOREIGN pv_inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.355 1.095 ;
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
        RECT 0.000 0.000 1.380 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 1.570 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.280 0.775 2.015 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 2.295 1.380 2.465 ;
      RECT 0.105 0.000 0.435 0.530 ;
      RECT 0.105 1.765 0.435 2.380 ;
      RECT 0.945 0.000 1.275 0.530 ;
      RECT 0.945 1.765 1.275 2.380 ;
  END
END pv_inv_2

MACRO pv_inv_4
  CLASS CORE ;
  FOREIGN pv_inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.355 1.095 ;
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
        RECT 0.000 0.000 2.300 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 2.490 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.300 2.620 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.280 0.775 2.015 ;
        RECT 0.605 1.105 1.615 1.275 ;
        RECT 1.445 0.280 1.615 2.015 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 2.295 2.300 2.465 ;
      RECT 0.105 0.000 0.435 0.530 ;
      RECT 0.105 1.765 0.435 2.380 ;
      RECT 0.945 0.000 1.275 0.530 ;
      RECT 0.945 1.765 1.275 2.380 ;
      RECT 1.785 0.000 2.115 0.530 ;
      RECT 1.785 1.765 2.115 2.380 ;
  END
END pv_inv_4

MACRO pv_nand2_1
  CLASS CORE ;
  FOREIGN pv_nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.355 1.095 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.025 0.870 1.235 1.275 ;
    END
  END B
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
        RECT 0.000 0.000 1.380 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 1.570 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.280 0.775 2.015 ;
        RECT 0.605 0.280 1.195 0.610 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 2.295 1.380 2.465 ;
      RECT 0.105 0.000 0.435 0.530 ;
      RECT 0.105 1.765 0.435 2.380 ;
      RECT 0.945 1.765 1.275 2.380 ;
      RECT 1.025 0.870 1.235 1.200 ;
  END
END pv_nand2_1

MACRO pv_nor2_1
  CLASS CORE ;
  FOREIGN pv_nor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.355 1.095 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.025 0.765 1.235 1.095 ;
    END
  END B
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
        RECT 0.000 0.000 1.380 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 1.570 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.280 0.775 2.015 ;
        RECT 0.605 1.685 1.195 2.015 ;
        RECT 1.025 1.335 1.195 2.015 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 2.295 1.380 2.465 ;
      RECT 0.105 0.000 0.435 0.530 ;
      RECT 0.105 1.765 0.435 2.380 ;
      RECT 0.945 0.000 1.275 0.530 ;
  END
END pv_nor2_1

MACRO pv_oai21_1
  CLASS CORE ;
  FOREIGN pv_oai21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.870 0.355 1.275 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.870 0.985 1.200 ;
        RECT 0.605 1.200 0.775 1.275 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.445 0.870 1.695 1.275 ;
    END
  END B1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 2.030 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.685 1.195 2.015 ;
        RECT 1.025 1.685 1.195 2.015 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 2.295 1.840 2.465 ;
      RECT 0.105 1.765 0.435 2.380 ;
      RECT 0.145 0.870 0.355 1.200 ;
      RECT 0.185 0.280 0.355 0.610 ;
      RECT 0.525 0.000 0.855 0.530 ;
      RECT 1.025 0.280 1.195 0.610 ;
      RECT 1.365 1.765 1.695 2.380 ;
      RECT 1.445 0.280 1.615 0.610 ;
      RECT 1.445 0.870 1.695 1.200 ;
    LAYER met1 ;
      RECT 0.125 0.380 1.255 0.610 ;
      RECT 0.995 0.795 1.225 1.995 ;
      RECT 0.995 0.795 1.645 0.935 ;
      RECT 1.415 0.380 1.645 0.935 ;
  END
END pv_oai21_1

MACRO pv_or2_1
  CLASS CORE ;
  FOREIGN pv_or2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.355 1.095 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.025 0.765 1.235 1.095 ;
    END
  END B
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
        RECT 0.000 0.000 2.300 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 2.490 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.300 2.620 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.955 0.280 2.155 2.015 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 2.295 2.300 2.465 ;
      RECT 0.105 0.000 0.435 0.530 ;
      RECT 0.185 1.335 0.355 2.015 ;
      RECT 0.185 1.685 0.775 2.015 ;
      RECT 0.605 0.280 0.775 2.015 ;
      RECT 0.605 1.265 1.785 1.435 ;
      RECT 1.155 0.000 1.485 0.530 ;
      RECT 1.155 1.765 1.485 2.380 ;
      RECT 1.615 0.870 1.785 1.200 ;
      RECT 1.615 0.870 1.785 1.435 ;
  END
END pv_or2_1

MACRO pv_tap_1
  CLASS CORE WELLTAP ;
  FOREIGN pv_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 0.650 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.460 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 2.295 0.460 2.465 ;
      RECT 0.145 0.000 0.315 0.685 ;
      RECT 0.145 1.325 0.315 2.380 ;
  END
END pv_tap_1

MACRO pv_tiehi_1
  CLASS CORE TIEHIGH ;
  FOREIGN pv_tiehi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.335 0.775 2.015 ;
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
        RECT 0.000 0.000 1.380 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 1.570 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 2.295 1.380 2.465 ;
      RECT 0.105 1.765 0.435 2.380 ;
      RECT 0.145 0.000 0.355 0.765 ;
      RECT 0.145 0.765 0.355 1.095 ;
  END
END pv_tiehi_1

MACRO pv_tielo_1
  CLASS CORE TIELOW ;
  FOREIGN pv_tielo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.280 0.775 0.610 ;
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
        RECT 0.000 0.000 1.380 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 1.570 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 2.295 1.380 2.465 ;
      RECT 0.105 0.000 0.435 0.530 ;
      RECT 0.145 0.870 0.355 1.200 ;
      RECT 0.145 1.200 0.355 2.380 ;
  END
END pv_tielo_1

MACRO pv_xnor2
  CLASS CORE ;
  FOREIGN pv_xnor2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.235 1.275 ;
    END
  END B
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
        RECT 0.000 0.000 3.220 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 3.410 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.220 2.620 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.845 1.415 3.135 1.935 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 0.000 2.295 3.220 2.465 ;
      RECT 0.185 0.280 0.355 0.610 ;
      RECT 0.185 1.685 0.355 2.015 ;
      RECT 0.525 0.000 0.855 0.530 ;
      RECT 0.525 0.765 0.855 1.015 ;
      RECT 0.525 1.765 0.855 2.380 ;
      RECT 1.235 0.765 1.405 1.095 ;
      RECT 1.325 0.360 1.745 0.530 ;
      RECT 1.405 1.335 1.575 2.015 ;
      RECT 1.405 1.345 3.015 1.515 ;
      RECT 1.575 0.360 1.745 1.015 ;
      RECT 1.575 0.845 2.725 1.015 ;
      RECT 1.925 0.000 2.095 0.610 ;
      RECT 1.925 1.685 2.095 2.015 ;
      RECT 2.265 0.360 2.595 0.580 ;
      RECT 2.265 1.765 2.595 2.380 ;
      RECT 2.555 0.765 2.725 1.095 ;
      RECT 2.765 0.360 3.135 0.530 ;
      RECT 2.845 1.335 3.015 2.015 ;
      RECT 2.965 0.360 3.135 2.015 ;
    LAYER met1 ;
      RECT 0.125 0.380 2.575 0.610 ;
      RECT 0.125 1.735 2.155 1.965 ;
      RECT 1.895 0.785 2.125 1.965 ;
  END
END pv_xnor2

MACRO pv_xor2
  CLASS CORE ;
  FOREIGN pv_xor2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.380 ;
  SYMMETRY X Y ;
  SITE pavel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 0.765 0.855 1.015 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.485 1.015 ;
    END
  END B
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
        RECT 0.000 0.000 3.220 0.710 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.050 3.410 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.220 2.620 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.745 1.335 3.135 2.015 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 0.000 2.295 3.220 2.465 ;
      RECT 0.185 0.280 0.355 1.355 ;
      RECT 0.185 1.185 1.635 1.355 ;
      RECT 0.185 1.685 0.355 2.015 ;
      RECT 0.525 0.000 0.855 0.530 ;
      RECT 0.525 1.765 0.855 2.380 ;
      RECT 1.305 0.360 1.735 0.580 ;
      RECT 1.305 1.185 1.635 1.935 ;
      RECT 1.305 1.415 2.155 1.585 ;
      RECT 1.825 1.765 2.155 2.380 ;
      RECT 1.905 0.280 2.075 1.585 ;
      RECT 1.905 0.845 2.785 1.015 ;
      RECT 2.245 0.000 2.575 0.530 ;
      RECT 2.325 1.685 2.495 2.015 ;
      RECT 2.745 0.280 3.135 0.610 ;
      RECT 2.955 0.280 3.135 2.015 ;
    LAYER met1 ;
      RECT 0.125 1.735 2.555 1.965 ;
      RECT 1.505 0.380 2.975 0.610 ;
  END
END pv_xor2

END LIBRARY
