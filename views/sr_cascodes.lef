VERSION 5.8 ;
MACRO sr_cascodes
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 23.120 BY 12.120 ;
    PIN CX1
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 1.550 0.210 2.050 0.710 ;
        END
    END CX1
    PIN CX2
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 4.350 0.210 4.850 0.710 ;
        END
    END CX2
    PIN CZ
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 7.600 0.210 8.100 0.710 ;
        END
    END CZ
    PIN G1
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 15.050 0.690 15.550 1.190 ;
        END
    END G1
    PIN G3
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 15.950 1.170 16.450 1.670 ;
        END
    END G3
    PIN IX
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 2.000 1.170 2.500 1.670 ;
        END
    END IX
    PIN IXB
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 4.350 1.170 4.850 1.670 ;
        END
    END IXB
    PIN IZ
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 7.600 1.170 8.100 1.670 ;
        END
    END IZ
    PIN N1
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 15.950 0.210 16.450 0.710 ;
        END
    END N1
    PIN N3
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 16.850 1.650 17.350 2.150 ;
        END
    END N3
    PIN VCAS
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 5.250 0.690 5.750 1.190 ;
        END
    END VCAS
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.340 0.340 22.780 0.700 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.385 0.700 22.735 11.760 ;
        LAYER Metal2 ;
            RECT 0.390 0.315 19.970 11.775 ;
        LAYER Metal3 ;
            RECT 0.345 0.340 20.015 2.020 ;
    END
END sr_cascodes
END LIBRARY

