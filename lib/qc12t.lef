# qc12t: cell LEF of the qc12t library (quorumcells library specification, §3, §4).
# Written by quorumcells.views from build/cells/<cell>/: each cell's GDS pin
# shapes and labels, and its pins sidecar; antenna areas measured on the GDS
# (poly-licon1-li1-mcon-met1 connectivity). Layer names as the sky130hd tech LEF.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE qc12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END qc12t

MACRO qc12t__c2_vanberkel_1
  CLASS CORE ;
  FOREIGN qc12t__c2_vanberkel_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 4.080 ;
  SYMMETRY X Y ;
  SITE qc12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.378000 ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.445 1.775 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.378000 ;
    PORT
      LAYER li1 ;
        RECT 0.985 2.125 2.235 2.295 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.352800 ;
    PORT
      LAYER li1 ;
        RECT 3.825 0.385 3.995 1.445 ;
        RECT 2.365 1.445 4.455 1.615 ;
        RECT 4.285 1.615 4.455 2.125 ;
        RECT 3.825 2.125 4.455 2.295 ;
        RECT 3.825 2.295 3.995 3.655 ;
    END
  END Q
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 4.600 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 4.790 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.000 ;
        RECT 0.000 0.000 4.600 2.040 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
        RECT 1.755 0.085 1.925 0.715 ;
        RECT 3.365 0.085 3.535 0.715 ;
        RECT 0.375 0.385 0.545 1.105 ;
        RECT 0.835 0.385 1.005 0.715 ;
        RECT 1.295 0.385 1.465 0.715 ;
        RECT 2.215 0.385 2.385 1.105 ;
        RECT 2.675 0.385 2.845 0.715 ;
        RECT 0.375 1.105 2.385 1.275 ;
        RECT 3.515 1.785 3.845 1.955 ;
        RECT 0.375 2.465 2.385 2.635 ;
        RECT 0.375 2.635 0.545 3.655 ;
        RECT 2.215 2.635 2.385 3.655 ;
        RECT 0.835 2.985 1.005 3.655 ;
        RECT 1.295 2.985 1.465 3.655 ;
        RECT 1.755 2.985 1.925 3.995 ;
        RECT 2.675 2.985 2.845 3.655 ;
        RECT 3.365 2.985 3.535 3.995 ;
        RECT 0.000 3.995 4.600 4.165 ;
      LAYER met1 ;
        RECT 0.805 0.405 1.035 0.695 ;
        RECT 1.235 0.435 1.525 0.480 ;
        RECT 2.615 0.435 2.905 0.480 ;
        RECT 1.235 0.480 2.905 0.620 ;
        RECT 1.235 0.620 1.525 0.665 ;
        RECT 2.615 0.620 2.905 0.665 ;
        RECT 0.850 0.695 0.990 1.800 ;
        RECT 3.535 1.755 3.825 1.800 ;
        RECT 0.850 1.800 3.825 1.940 ;
        RECT 0.850 1.940 0.990 3.175 ;
        RECT 3.535 1.940 3.825 1.985 ;
        RECT 0.805 3.175 1.035 3.465 ;
        RECT 1.235 3.205 1.525 3.250 ;
        RECT 2.615 3.205 2.905 3.250 ;
        RECT 1.235 3.250 2.905 3.390 ;
        RECT 1.235 3.390 1.525 3.435 ;
        RECT 2.615 3.390 2.905 3.435 ;
  END
END qc12t__c2_vanberkel_1

MACRO qc12t__inv_1
  CLASS CORE ;
  FOREIGN qc12t__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE qc12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.625 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.397600 ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.385 1.005 1.445 ;
        RECT 0.835 1.445 1.235 1.615 ;
        RECT 0.835 1.615 1.005 3.745 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 1.570 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.000 ;
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.375 0.085 0.545 0.715 ;
        RECT 0.375 2.735 0.545 3.995 ;
        RECT 0.000 3.995 1.380 4.165 ;
  END
END qc12t__inv_1

MACRO qc12t__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN qc12t__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE qc12t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 0.650 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.000 ;
        RECT 0.000 0.000 0.460 2.040 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.145 0.085 0.315 0.755 ;
        RECT 0.145 3.325 0.315 3.995 ;
        RECT 0.000 3.995 0.460 4.165 ;
  END
END qc12t__tap_1

END LIBRARY
