VERSION 5.8 ;
MACRO sr_mim
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 44.800 BY 41.800 ;
    PIN CCX1
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER TopMetal1 ;
                RECT 1.120 1.120 20.080 20.080 ;
        END
    END CCX1
    PIN CCX2
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER TopMetal1 ;
                RECT 21.720 1.120 42.680 22.080 ;
        END
    END CCX2
    PIN CCY
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER TopMetal1 ;
                RECT 1.120 21.720 20.080 40.680 ;
        END
    END CCY
    PIN G2
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal5 ;
                RECT 39.600 23.800 44.800 29.000 ;
        END
    END G2
    PIN IY
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER TopMetal1 ;
                RECT 40.720 24.920 43.680 27.880 ;
        END
    END IY
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER TopMetal1 ;
                RECT 22.920 24.920 37.880 39.880 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal5 ;
                RECT 0.000 0.000 21.200 21.200 ;
                RECT 20.600 0.000 43.800 23.200 ;
                RECT 0.000 20.600 21.200 41.800 ;
        END
    END VSS
    PIN XF
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal5 ;
                RECT 21.800 23.800 39.000 41.000 ;
        END
    END XF
END sr_mim
END LIBRARY

