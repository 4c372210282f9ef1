VERSION 5.8 ; 
MACRO int1_gm ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 127.530 BY 161.065 ;
    PIN inp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 141.265 127.530 141.665 ; 
        END 
    END inp 
    PIN inn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 142.065 127.530 142.465 ; 
        END 
    END inn 
    PIN outp 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 142.865 127.530 143.265 ; 
        END 
    END outp 
    PIN outn 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 143.665 127.530 144.065 ; 
        END 
    END outn 
    PIN vcm 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 144.465 127.530 144.865 ; 
        END 
    END vcm 
    PIN iref 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 145.265 127.530 145.665 ; 
        END 
    END iref 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 146.065 127.530 146.465 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 146.865 127.530 147.265 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 127.530 161.065 ; 
        LAYER met1 ;
            RECT 0.000 0.000 127.530 161.065 ; 
        LAYER met2 ;
            RECT 0.000 0.000 127.530 161.065 ; 
        LAYER met3 ;
            RECT 21.800 147.665 94.700 148.065 ; 
            RECT 22.300 148.465 94.200 148.865 ; 
            RECT 56.300 149.265 76.200 149.665 ; 
            RECT 33.300 150.065 76.700 150.465 ; 
            RECT 33.800 150.865 77.200 151.265 ; 
            RECT 21.300 151.665 73.200 152.065 ; 
            RECT 45.800 152.465 74.200 152.865 ; 
            RECT 46.300 153.265 73.700 153.665 ; 
            RECT 54.300 154.065 56.200 154.465 ; 
            RECT 57.800 154.865 58.700 155.265 ; 
            RECT 54.800 155.665 57.700 156.065 ; 
            RECT 31.300 156.465 45.200 156.865 ; 
            RECT 30.800 157.265 44.200 157.665 ; 
            RECT 3.300 158.065 77.700 158.465 ; 
            RECT 44.300 158.865 97.700 159.265 ; 
            RECT 52.800 159.665 98.700 160.065 ; 
            RECT 51.300 160.465 57.200 160.865 ; 
    END 
END int1_gm 
END LIBRARY 

