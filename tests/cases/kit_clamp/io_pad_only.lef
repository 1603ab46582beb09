# kit_clamp case: the IO LEF with sg13g2_IOPadVdd alone
VERSION 5.7 ;

SITE sg13g2_ioSite
    CLASS PAD ;
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite

MACRO sg13g2_IOPadVdd
    CLASS PAD POWER ;
    ORIGIN 0.000 0.000 ;
    SIZE 80.000 BY 180.000 ;
  PIN vdd
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 80.000 10.000 ;
    END
  END vdd
END sg13g2_IOPadVdd

END LIBRARY
