VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ik16site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 5.44 ;
END ik16site

MACRO ik_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ik_inv_1 ;
  SIZE 1.38 BY 5.44 ;
  SYMMETRY X Y ;
  SITE ik16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 1.38 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 5.2 1.38 5.68 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 5.1 1.38 5.44 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 1.38 0.34 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.46 2.125 0.92 2.295 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.805 0.54 1.035 4.515 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0 -0.085 1.38 0.085 ;
      RECT 0 5.355 1.38 5.525 ;
      RECT 0.375 0.085 0.545 1.02 ;
      RECT 0.375 4.035 0.545 5.355 ;
      RECT 0.835 0.35 1.005 1.02 ;
      RECT 0.835 4.035 1.005 5.045 ;
  END
END ik_inv_1

MACRO ik_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ik_inv_2 ;
  SIZE 1.84 BY 5.44 ;
  SYMMETRY X Y ;
  SITE ik16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 1.84 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 5.2 1.84 5.68 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 5.1 1.84 5.44 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 1.84 0.34 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.46 2.125 1.38 2.295 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.805 0.54 1.035 4.515 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0 -0.085 1.84 0.085 ;
      RECT 0 5.355 1.84 5.525 ;
      RECT 0.375 0.085 0.545 1.02 ;
      RECT 0.375 4.035 0.545 5.355 ;
      RECT 0.835 0.35 1.005 1.02 ;
      RECT 0.835 4.035 1.005 5.045 ;
      RECT 1.295 0.085 1.465 1.02 ;
      RECT 1.295 4.035 1.465 5.355 ;
  END
END ik_inv_2

MACRO ik_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ik_inv_4 ;
  SIZE 2.3 BY 5.44 ;
  SYMMETRY X Y ;
  SITE ik16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 2.3 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 5.2 2.3 5.68 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 5.1 2.3 5.44 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 2.3 0.34 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.46 2.125 1.84 2.295 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.805 0.65 1.035 4.855 ;
        RECT 1.725 0.65 1.955 4.855 ;
        RECT 0.805 2.79 1.955 2.99 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0 -0.085 2.3 0.085 ;
      RECT 0 5.355 2.3 5.525 ;
      RECT 0.375 0.085 0.545 1.13 ;
      RECT 0.375 3.695 0.545 5.355 ;
      RECT 0.835 0.46 1.005 1.13 ;
      RECT 0.835 3.695 1.005 5.045 ;
      RECT 1.295 0.085 1.465 1.13 ;
      RECT 1.295 3.695 1.465 5.355 ;
      RECT 1.755 0.46 1.925 1.13 ;
      RECT 1.755 3.695 1.925 5.045 ;
  END
END ik_inv_4

MACRO ik_inv_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ik_inv_8 ;
  SIZE 3.22 BY 5.44 ;
  SYMMETRY X Y ;
  SITE ik16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 3.22 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 5.2 3.22 5.68 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 5.1 3.22 5.44 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 3.22 0.34 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.46 2.125 2.76 2.295 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.805 0.565 1.035 4.725 ;
        RECT 1.725 0.565 1.955 4.725 ;
        RECT 2.645 0.565 2.875 4.725 ;
        RECT 0.805 2.79 2.875 2.99 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0 -0.085 3.22 0.085 ;
      RECT 0 5.355 3.22 5.525 ;
      RECT 0.375 0.085 0.545 1.385 ;
      RECT 0.375 3.565 0.545 5.355 ;
      RECT 0.835 0.375 1.005 1.385 ;
      RECT 0.835 3.565 1.005 4.915 ;
      RECT 1.295 0.085 1.465 1.385 ;
      RECT 1.295 3.565 1.465 5.355 ;
      RECT 1.755 0.375 1.925 1.385 ;
      RECT 1.755 3.565 1.925 4.915 ;
      RECT 2.215 0.085 2.385 1.385 ;
      RECT 2.215 3.565 2.385 5.355 ;
      RECT 2.675 0.375 2.845 1.385 ;
      RECT 2.675 3.565 2.845 4.915 ;
  END
END ik_inv_8

MACRO ik_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ik_buf_1 ;
  SIZE 2.76 BY 5.44 ;
  SYMMETRY X Y ;
  SITE ik16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 2.76 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 5.2 2.76 5.68 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 5.1 2.76 5.44 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 2.76 0.34 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.46 2.125 0.92 2.295 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.185 0.54 2.415 4.515 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0 -0.085 2.76 0.085 ;
      RECT 0 5.355 2.76 5.525 ;
      RECT 0.375 0.085 0.545 1.02 ;
      RECT 0.375 4.035 0.545 5.355 ;
      RECT 0.835 0.35 1.005 1.02 ;
      RECT 0.835 2.465 2.235 2.635 ;
      RECT 0.835 4.035 1.005 5.045 ;
      RECT 1.755 0.085 1.925 1.02 ;
      RECT 1.755 4.035 1.925 5.355 ;
      RECT 2.215 0.35 2.385 1.02 ;
      RECT 2.215 4.035 2.385 5.045 ;
    LAYER met1 ;
      RECT 0.805 0.54 1.035 4.515 ;
  END
END ik_buf_1

MACRO ik_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ik_buf_2 ;
  SIZE 3.22 BY 5.44 ;
  SYMMETRY X Y ;
  SITE ik16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 3.22 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 5.2 3.22 5.68 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 5.1 3.22 5.44 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 3.22 0.34 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.46 2.125 0.92 2.295 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.185 0.54 2.415 4.515 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0 -0.085 3.22 0.085 ;
      RECT 0 5.355 3.22 5.525 ;
      RECT 0.375 0.085 0.545 1.02 ;
      RECT 0.375 4.035 0.545 5.355 ;
      RECT 0.835 0.35 1.005 1.02 ;
      RECT 0.835 2.465 2.695 2.635 ;
      RECT 0.835 4.035 1.005 5.045 ;
      RECT 1.755 0.085 1.925 1.02 ;
      RECT 1.755 4.035 1.925 5.355 ;
      RECT 2.215 0.35 2.385 1.02 ;
      RECT 2.215 4.035 2.385 5.045 ;
      RECT 2.675 0.085 2.845 1.02 ;
      RECT 2.675 4.035 2.845 5.355 ;
    LAYER met1 ;
      RECT 0.805 0.54 1.035 4.515 ;
  END
END ik_buf_2

MACRO ik_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ik_buf_4 ;
  SIZE 3.68 BY 5.44 ;
  SYMMETRY X Y ;
  SITE ik16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 3.68 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 5.2 3.68 5.68 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 5.1 3.68 5.44 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 3.68 0.34 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.46 2.125 0.92 2.295 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.185 0.65 2.415 4.855 ;
        RECT 3.105 0.65 3.335 4.855 ;
        RECT 2.185 2.79 3.335 2.99 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0 -0.085 3.68 0.085 ;
      RECT 0 5.355 3.68 5.525 ;
      RECT 0.375 0.085 0.545 1.02 ;
      RECT 0.375 4.035 0.545 5.355 ;
      RECT 0.835 0.35 1.005 1.02 ;
      RECT 0.835 2.465 3.155 2.635 ;
      RECT 0.835 4.035 1.005 5.045 ;
      RECT 1.755 0.085 1.925 1.13 ;
      RECT 1.755 3.695 1.925 5.355 ;
      RECT 2.215 0.46 2.385 1.13 ;
      RECT 2.215 3.695 2.385 5.045 ;
      RECT 2.675 0.085 2.845 1.13 ;
      RECT 2.675 3.695 2.845 5.355 ;
      RECT 3.135 0.46 3.305 1.13 ;
      RECT 3.135 3.695 3.305 5.045 ;
    LAYER met1 ;
      RECT 0.805 0.54 1.035 4.515 ;
  END
END ik_buf_4

MACRO ik_buf_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ik_buf_8 ;
  SIZE 5.06 BY 5.44 ;
  SYMMETRY X Y ;
  SITE ik16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 5.06 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 5.2 5.06 5.68 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 5.1 5.06 5.44 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 5.06 0.34 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.46 2.125 1.38 2.295 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.645 0.565 2.875 4.725 ;
        RECT 3.565 0.565 3.795 4.725 ;
        RECT 4.485 0.565 4.715 4.725 ;
        RECT 2.645 2.79 4.715 2.99 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0 -0.085 5.06 0.085 ;
      RECT 0 5.355 5.06 5.525 ;
      RECT 0.375 0.085 0.545 1.355 ;
      RECT 0.375 3.615 0.545 5.355 ;
      RECT 0.835 0.345 1.005 1.355 ;
      RECT 0.835 2.465 4.535 2.635 ;
      RECT 0.835 3.615 1.005 4.965 ;
      RECT 1.295 0.085 1.465 1.355 ;
      RECT 1.295 3.615 1.465 5.355 ;
      RECT 2.215 0.085 2.385 1.385 ;
      RECT 2.215 3.565 2.385 5.355 ;
      RECT 2.675 0.375 2.845 1.385 ;
      RECT 2.675 3.565 2.845 4.915 ;
      RECT 3.135 0.085 3.305 1.385 ;
      RECT 3.135 3.565 3.305 5.355 ;
      RECT 3.595 0.375 3.765 1.385 ;
      RECT 3.595 3.565 3.765 4.915 ;
      RECT 4.055 0.085 4.225 1.385 ;
      RECT 4.055 3.565 4.225 5.355 ;
      RECT 4.515 0.375 4.685 1.385 ;
      RECT 4.515 3.565 4.685 4.915 ;
    LAYER met1 ;
      RECT 0.805 0.535 1.035 4.775 ;
  END
END ik_buf_8

MACRO ik_tiehi_1
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN ik_tiehi_1 ;
  SIZE 1.38 BY 5.44 ;
  SYMMETRY X Y ;
  SITE ik16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 1.38 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 5.2 1.38 5.68 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 5.1 1.38 5.44 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 1.38 0.34 ;
    END
  END VNB
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 4.665 1.005 4.995 ;
    END
  END HI
  OBS
    LAYER li1 ;
      RECT 0 -0.085 1.38 0.085 ;
      RECT 0 5.355 1.38 5.525 ;
      RECT 0.375 0.085 0.545 0.735 ;
      RECT 0.375 4.665 0.545 5.355 ;
      RECT 0.525 2.125 1.005 2.295 ;
      RECT 0.835 0.405 1.005 2.125 ;
  END
END ik_tiehi_1

MACRO ik_tielo_1
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN ik_tielo_1 ;
  SIZE 1.38 BY 5.44 ;
  SYMMETRY X Y ;
  SITE ik16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 1.38 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 5.2 1.38 5.68 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 5.1 1.38 5.44 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 1.38 0.34 ;
    END
  END VNB
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.405 1.005 0.735 ;
    END
  END LO
  OBS
    LAYER li1 ;
      RECT 0 -0.085 1.38 0.085 ;
      RECT 0 5.355 1.38 5.525 ;
      RECT 0.375 0.085 0.545 0.735 ;
      RECT 0.375 4.665 0.545 5.355 ;
      RECT 0.525 2.465 1.005 2.635 ;
      RECT 0.835 2.635 1.005 4.995 ;
  END
END ik_tielo_1

MACRO ik_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN ik_tap_1 ;
  SIZE 0.46 BY 5.44 ;
  SYMMETRY X Y ;
  SITE ik16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 0.46 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 5.2 0.46 5.68 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 5.1 0.46 5.44 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 0.46 0.34 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0 -0.085 0.46 0.085 ;
      RECT 0 5.355 0.46 5.525 ;
      RECT 0.145 0.085 0.315 1.395 ;
      RECT 0.145 4.045 0.315 5.355 ;
  END
END ik_tap_1

MACRO ik_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ik_fill_1 ;
  SIZE 0.46 BY 5.44 ;
  SYMMETRY X Y ;
  SITE ik16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 0.46 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 5.2 0.46 5.68 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 5.1 0.46 5.44 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 0.46 0.34 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0 -0.085 0.46 0.085 ;
      RECT 0 5.355 0.46 5.525 ;
  END
END ik_fill_1

MACRO ik_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ik_fill_2 ;
  SIZE 0.92 BY 5.44 ;
  SYMMETRY X Y ;
  SITE ik16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 0.92 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 5.2 0.92 5.68 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 5.1 0.92 5.44 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 0.92 0.34 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0 -0.085 0.92 0.085 ;
      RECT 0 5.355 0.92 5.525 ;
  END
END ik_fill_2

MACRO ik_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ik_fill_4 ;
  SIZE 1.84 BY 5.44 ;
  SYMMETRY X Y ;
  SITE ik16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 1.84 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 5.2 1.84 5.68 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 5.1 1.84 5.44 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 1.84 0.34 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0 -0.085 1.84 0.085 ;
      RECT 0 5.355 1.84 5.525 ;
  END
END ik_fill_4

MACRO ik_fill_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ik_fill_8 ;
  SIZE 3.68 BY 5.44 ;
  SYMMETRY X Y ;
  SITE ik16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 3.68 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 5.2 3.68 5.68 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 5.1 3.68 5.44 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 3.68 0.34 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0 -0.085 3.68 0.085 ;
      RECT 0 5.355 3.68 5.525 ;
  END
END ik_fill_8

END LIBRARY
