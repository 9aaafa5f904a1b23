# A cell whose pin rectangle is cut short.
VERSION 5.7 ;
MACRO GARBLED
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.425 0.325 ;
    END
  END A
END GARBLED
END LIBRARY
