VERSION 5.8 ;
MACRO sr_drivers
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 23.200 BY 6.120 ;
    PIN G1
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 5.100 0.210 5.600 0.710 ;
        END
    END G1
    PIN G2
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 8.650 2.130 9.150 2.630 ;
        END
    END G2
    PIN G3
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 11.050 1.170 11.550 1.670 ;
        END
    END G3
    PIN IBIAS
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 13.850 0.210 14.350 0.710 ;
        END
    END IBIAS
    PIN IX
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 3.800 0.690 4.300 1.190 ;
        END
    END IX
    PIN IXB
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 6.200 1.170 6.700 1.670 ;
        END
    END IXB
    PIN N2
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 11.950 1.650 12.450 2.150 ;
        END
    END N2
    PIN VBP
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 21.250 0.210 21.750 0.710 ;
        END
    END VBP
    PIN VDD
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 7.200 0.690 7.700 1.190 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.340 0.340 22.860 0.700 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.385 0.700 22.815 5.760 ;
        LAYER Metal2 ;
            RECT 0.390 0.315 22.810 5.775 ;
        LAYER Metal3 ;
            RECT 0.345 0.340 22.855 2.500 ;
    END
END sr_drivers
END LIBRARY

