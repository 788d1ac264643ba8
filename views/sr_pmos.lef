VERSION 5.8 ;
MACRO sr_pmos
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 30.420 BY 6.660 ;
    PIN G2
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 13.000 0.490 13.500 0.990 ;
        END
    END G2
    PIN TFD
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 25.000 1.930 25.500 2.430 ;
        END
    END TFD
    PIN TFS
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 21.100 0.970 21.600 1.470 ;
        END
    END TFS
    PIN TGATE
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 15.600 0.970 16.100 1.470 ;
        END
    END TGATE
    PIN TNC
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 24.700 0.970 25.200 1.470 ;
        END
    END TNC
    PIN TNS
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 22.750 1.450 23.250 1.950 ;
        END
    END TNS
    PIN TON
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 27.350 1.450 27.850 1.950 ;
        END
    END TON
    PIN TPG
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 17.950 1.450 18.450 1.950 ;
        END
    END TPG
    PIN TRIMOFF
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 26.450 0.970 26.950 1.470 ;
        END
    END TRIMOFF
    PIN VBP
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 5.000 0.490 5.500 0.990 ;
        END
    END VBP
    PIN VCAS
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 7.650 0.970 8.150 1.470 ;
        END
    END VCAS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.620 0.620 29.800 0.980 ;
        END
    END VDD
    PIN VREFA
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 22.200 0.490 22.700 0.990 ;
        END
    END VREFA
    PIN VREFB
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 26.750 2.410 27.250 2.910 ;
        END
    END VREFB
    PIN XF
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 11.300 1.450 11.800 1.950 ;
        END
    END XF
    OBS
        LAYER Metal1 ;
            RECT 0.665 0.980 29.755 6.040 ;
        LAYER Metal2 ;
            RECT 0.670 0.595 29.750 6.055 ;
        LAYER Metal3 ;
            RECT 0.625 0.620 29.795 2.780 ;
    END
END sr_pmos
END LIBRARY

