# A cell whose pin A holds one access point (y = 0.85 only) and Y two.
VERSION 5.7 ;
MACRO ONE
  SIZE 1.380 BY 2.380 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.315 1.100 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.235 1.275 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 2.000 ;
    END
  END VGND
END ONE
END LIBRARY
