VERSION 5.8 ;
MACRO sr_dac_low
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 19.090 BY 4.120 ;
    PIN TDX
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 4.700 0.690 5.200 1.190 ;
        END
    END TDX
    PIN TM0A
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 7.750 0.690 8.250 1.190 ;
        END
    END TM0A
    PIN TM0B
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 9.100 0.690 9.600 1.190 ;
        END
    END TM0B
    PIN TM0C
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 10.500 0.690 11.000 1.190 ;
        END
    END TM0C
    PIN TM1A
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 4.400 1.650 4.900 2.150 ;
        END
    END TM1A
    PIN TNG
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 6.050 1.170 6.550 1.670 ;
        END
    END TNG
    PIN TRIM0
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 16.150 0.210 16.650 0.710 ;
        END
    END TRIM0
    PIN TRIM1
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 14.350 0.210 14.850 0.710 ;
        END
    END TRIM1
    PIN TRIM2
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 12.900 1.170 13.400 1.670 ;
        END
    END TRIM2
    PIN TS0
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 15.250 0.690 15.750 1.190 ;
        END
    END TS0
    PIN TS1
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 10.300 1.650 10.800 2.150 ;
        END
    END TS1
    PIN TS2
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 6.750 0.210 7.250 0.710 ;
        END
    END TS2
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.340 0.340 18.750 0.700 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.385 0.700 18.705 3.760 ;
        LAYER Metal2 ;
            RECT 0.390 0.315 18.700 3.775 ;
        LAYER Metal3 ;
            RECT 0.345 0.340 18.745 2.020 ;
    END
END sr_dac_low
END LIBRARY

