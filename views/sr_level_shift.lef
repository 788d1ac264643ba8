VERSION 5.8 ;
MACRO sr_level_shift
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 7.060 BY 6.660 ;
    PIN G2
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.620 0.620 6.440 0.980 ;
        END
    END G2
    PIN IY
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 2.400 0.490 2.900 0.990 ;
        END
    END IY
    PIN VSS
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 3.300 0.970 3.800 1.470 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.665 0.980 6.395 6.040 ;
        LAYER Metal2 ;
            RECT 2.740 0.595 3.630 6.055 ;
        LAYER Metal3 ;
            RECT 2.355 0.620 3.845 1.340 ;
    END
END sr_level_shift
END LIBRARY

