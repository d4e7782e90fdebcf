# Written by gentle/gentle.tcl with Magic's lef write from cells/gentle_dice_1.sch; do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO gentle_dice_1
  CLASS CORE ;
  FOREIGN gentle_dice_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.640 BY 3.780 ;
  SYMMETRY X Y ;
  SITE gentle_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.063600 ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 0.650 1.300 3.060 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.182000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.980 0.820 1.820 ;
    END
  END CLK
  PIN NCK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.218400 ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 1.820 1.780 2.660 ;
    END
  END NCK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal2 ;
        RECT 7.820 2.520 8.020 3.360 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.640 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.640 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.105 0.300 8.105 3.480 ;
      LAYER Metal1 ;
        RECT 0.175 0.400 8.065 3.380 ;
      LAYER Metal2 ;
        RECT 2.135 0.470 5.675 3.310 ;
  END
END gentle_dice_1
END LIBRARY

