VERSION 5.8 ;
MACRO loop_core
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 56.000 BY 25.840 ;
    PIN CX1
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 21.900 5.385 22.400 24.115 ;
        END
    END CX1
    PIN CX2
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 45.280 5.865 45.780 23.635 ;
        END
    END CX2
    PIN CY
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 33.590 6.345 34.090 23.155 ;
        END
    END CY
    PIN CZ
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 4.370 4.905 4.870 22.675 ;
        END
    END CZ
    PIN N1
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 15.860 3.255 16.760 21.335 ;
        END
    END N1
    PIN N2
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 27.750 2.235 28.250 20.005 ;
        END
    END N2
    PIN N3
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 39.230 4.055 40.130 22.135 ;
        END
    END N3
    PIN VREFA
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 10.210 2.715 10.710 20.485 ;
        END
    END VREFA
    PIN VREFB
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 51.120 1.755 51.620 19.525 ;
        END
    END VREFB
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.200 0.200 55.800 0.700 ;
                RECT 0.200 25.140 55.800 25.640 ;
                RECT 0.200 0.700 0.700 25.140 ;
                RECT 55.300 0.700 55.800 25.140 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.700 0.700 55.300 25.140 ;
        LAYER Metal2 ;
            RECT 0.700 0.700 55.300 25.140 ;
        LAYER Metal3 ;
            RECT 0.700 0.700 55.300 25.140 ;
    END
END loop_core
END LIBRARY

