VERSION 5.8 ;
MACRO mirror_pair
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 14.780 BY 5.505 ;
    PIN DA
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal2 ;
                RECT 0.340 1.985 14.440 2.285 ;
        END
    END DA
    PIN DB
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal2 ;
                RECT 0.340 0.945 14.440 1.245 ;
        END
    END DB
    PIN G
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal2 ;
                RECT 0.340 4.865 14.440 5.165 ;
        END
    END G
    PIN S
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal2 ;
                RECT 0.340 1.465 14.440 1.765 ;
        END
    END S
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.340 0.340 14.440 0.700 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.385 0.950 14.395 5.145 ;
    END
END mirror_pair
END LIBRARY

