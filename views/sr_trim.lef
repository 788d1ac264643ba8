VERSION 5.8 ;
MACRO sr_trim
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 13.880 BY 6.120 ;
    PIN IBIAS
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 6.250 2.130 6.750 2.630 ;
        END
    END IBIAS
    PIN TBASE
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 2.900 0.210 3.400 0.710 ;
        END
    END TBASE
    PIN TCOL
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 2.600 1.170 3.100 1.670 ;
        END
    END TCOL
    PIN TDD
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 10.650 0.210 11.150 0.710 ;
        END
    END TDD
    PIN TDX
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 9.000 0.210 9.500 0.710 ;
        END
    END TDX
    PIN TGATE
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 1.700 0.690 2.200 1.190 ;
        END
    END TGATE
    PIN TNC
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 8.700 1.170 9.200 1.670 ;
        END
    END TNC
    PIN TNG
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 7.550 0.210 8.050 0.710 ;
        END
    END TNG
    PIN TON
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 7.650 1.650 8.150 2.150 ;
        END
    END TON
    PIN TPG
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 5.200 1.170 5.700 1.670 ;
        END
    END TPG
    PIN TRIMOFF
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 6.650 0.690 7.150 1.190 ;
        END
    END TRIMOFF
    PIN VREFA
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 12.700 0.210 13.200 0.710 ;
        END
    END VREFA
    PIN VREFB
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 10.800 1.170 11.300 1.670 ;
        END
    END VREFB
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.340 0.340 13.540 0.700 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.385 0.700 13.495 5.760 ;
        LAYER Metal2 ;
            RECT 0.390 0.315 13.490 5.775 ;
        LAYER Metal3 ;
            RECT 0.345 0.340 13.535 2.500 ;
    END
END sr_trim
END LIBRARY

