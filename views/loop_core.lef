VERSION 5.8 ;
MACRO loop_core
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 56.000 BY 31.550 ;
    PIN BREF
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 28.450 25.275 28.950 29.400 ;
        END
    END BREF
    PIN CX1
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 32.750 5.060 33.250 24.425 ;
        END
    END CX1
    PIN CX2
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 29.750 6.340 30.250 22.935 ;
        END
    END CX2
    PIN CZ
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 21.350 5.700 21.850 23.680 ;
        END
    END CZ
    PIN EREF
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 29.950 26.040 31.380 27.900 ;
        END
    END EREF
    PIN IY
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 25.800 10.690 26.300 18.160 ;
        END
    END IY
    PIN N1
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 22.850 3.200 24.280 22.190 ;
        END
    END N1
    PIN N2
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 34.250 2.660 34.750 19.280 ;
        END
    END N2
    PIN N3
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 27.300 3.200 28.730 22.190 ;
        END
    END N3
    PIN TBASE
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 19.850 24.530 20.350 28.440 ;
        END
    END TBASE
    PIN TCOL
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 24.000 28.280 24.500 28.920 ;
        END
    END TCOL
    PIN TEMIT
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 25.500 26.040 26.930 27.900 ;
        END
    END TEMIT
    PIN VREFA
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 35.750 2.180 36.250 19.840 ;
        END
    END VREFA
    PIN VREFB
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 31.250 1.700 31.750 20.400 ;
        END
    END VREFB
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.200 0.200 55.800 0.700 ;
                RECT 0.200 30.850 55.800 31.350 ;
                RECT 0.200 0.700 0.700 30.850 ;
                RECT 55.300 0.700 55.800 30.850 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.700 0.700 55.300 30.850 ;
        LAYER Metal2 ;
            RECT 0.700 0.700 55.300 30.850 ;
        LAYER Metal3 ;
            RECT 0.700 0.700 55.300 30.850 ;
    END
END loop_core
END LIBRARY

