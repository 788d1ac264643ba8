VERSION 5.8 ;
MACRO mirror_pair_pmos
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 15.340 BY 5.785 ;
    PIN DA
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal2 ;
                RECT 0.620 2.265 14.720 2.565 ;
        END
    END DA
    PIN DB
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal2 ;
                RECT 0.620 1.225 14.720 1.525 ;
        END
    END DB
    PIN G
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal2 ;
                RECT 0.620 5.145 14.720 5.445 ;
        END
    END G
    PIN S
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal2 ;
                RECT 0.620 1.745 14.720 2.045 ;
        END
    END S
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.620 0.620 14.720 0.980 ;
        END
    END VDD
    OBS
        LAYER Metal1 ;
            RECT 0.665 1.230 14.675 5.425 ;
    END
END mirror_pair_pmos
END LIBRARY

