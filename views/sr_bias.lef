VERSION 5.8 ;
MACRO sr_bias
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 17.440 BY 6.120 ;
    PIN BREF
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 5.600 0.690 6.100 1.190 ;
        END
    END BREF
    PIN IBIAS
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 7.300 0.210 7.800 0.710 ;
        END
    END IBIAS
    PIN VCAS
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 7.300 1.170 7.800 1.670 ;
        END
    END VCAS
    PIN VREFA
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 9.750 0.690 10.250 1.190 ;
        END
    END VREFA
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.340 0.340 17.100 0.700 ;
        END
    END VSS
    PIN XF
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal4 ;
                RECT 8.950 1.650 9.450 2.150 ;
        END
    END XF
    OBS
        LAYER Metal1 ;
            RECT 0.385 0.700 17.055 5.760 ;
        LAYER Metal2 ;
            RECT 3.960 0.315 12.290 5.775 ;
        LAYER Metal3 ;
            RECT 3.915 0.340 12.335 2.020 ;
    END
END sr_bias
END LIBRARY

