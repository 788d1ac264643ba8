VERSION 5.8 ;
MACRO sr_dac
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 42.270 BY 6.120 ;
    PIN TDX
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 18.600 1.170 19.100 1.670 ;
        END
    END TDX
    PIN TNG
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 17.700 0.690 18.200 1.190 ;
        END
    END TNG
    PIN TRIM3
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 40.300 0.210 40.800 0.710 ;
        END
    END TRIM3
    PIN TRIM4
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 38.850 0.210 39.350 0.710 ;
        END
    END TRIM4
    PIN TRIM5
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 37.500 0.210 38.000 0.710 ;
        END
    END TRIM5
    PIN TS3
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 30.050 2.610 30.550 3.110 ;
        END
    END TS3
    PIN TS4
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 24.200 2.130 24.700 2.630 ;
        END
    END TS4
    PIN TS5
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 22.100 1.650 22.600 2.150 ;
        END
    END TS5
    PIN TWR
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 18.600 0.210 19.100 0.710 ;
        END
    END TWR
    PIN VDD
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 36.600 0.690 37.100 1.190 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.340 0.340 41.930 0.700 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.385 0.700 41.885 5.760 ;
        LAYER Metal2 ;
            RECT 0.390 0.315 41.880 5.775 ;
        LAYER Metal3 ;
            RECT 0.345 0.340 41.925 2.980 ;
    END
END sr_dac
END LIBRARY

