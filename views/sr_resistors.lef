VERSION 5.8 ;
MACRO sr_resistors
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 22.380 BY 5.660 ;
    PIN CCX1
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 6.550 3.360 7.050 3.860 ;
        END
    END CCX1
    PIN CCX2
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 10.850 0.480 11.350 0.980 ;
        END
    END CCX2
    PIN CCY
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 14.900 0.480 15.400 0.980 ;
        END
    END CCY
    PIN EREF
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 16.250 0.480 16.750 0.980 ;
        END
    END EREF
    PIN IX
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 5.200 0.480 5.700 0.980 ;
        END
    END IX
    PIN IXB
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 7.450 0.480 7.950 0.980 ;
        END
    END IXB
    PIN IY
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 11.750 0.960 12.250 1.460 ;
        END
    END IY
    PIN TEMIT
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 1.800 3.840 2.300 4.340 ;
        END
    END TEMIT
    PIN TR1
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 1.900 0.480 2.400 0.980 ;
        END
    END TR1
    PIN TR2
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 2.700 3.360 3.200 3.860 ;
        END
    END TR2
    PIN TR3
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 3.250 0.000 3.750 0.500 ;
        END
    END TR3
    PIN TR4
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 3.950 3.360 4.450 3.860 ;
        END
    END TR4
    PIN VREFA
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 0.900 0.000 1.400 0.500 ;
        END
    END VREFA
    PIN VREFB
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 0.900 3.360 1.400 3.860 ;
        END
    END VREFB
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.100 0.230 22.280 0.590 ;
            LAYER Metal4 ;
                RECT 12.650 0.000 13.150 0.500 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.230 22.380 5.455 ;
        LAYER Metal2 ;
            RECT 1.030 0.105 21.350 5.455 ;
        LAYER Metal3 ;
            RECT 0.825 0.130 21.395 4.210 ;
    END
END sr_resistors
END LIBRARY

