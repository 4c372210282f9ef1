VERSION 5.8 ; 
MACRO int1_gm ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 125.590 BY 159.125 ;
    PIN inp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 139.325 125.590 139.725 ; 
        END 
    END inp 
    PIN inn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 140.125 125.590 140.525 ; 
        END 
    END inn 
    PIN outp 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 140.925 125.590 141.325 ; 
        END 
    END outp 
    PIN outn 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 141.725 125.590 142.125 ; 
        END 
    END outn 
    PIN vcm 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 142.525 125.590 142.925 ; 
        END 
    END vcm 
    PIN iref 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 143.325 125.590 143.725 ; 
        END 
    END iref 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 144.125 125.590 144.525 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 144.925 125.590 145.325 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 125.590 159.125 ; 
        LAYER met1 ;
            RECT 0.000 0.000 125.590 159.125 ; 
        LAYER met2 ;
            RECT 0.000 0.000 125.590 159.125 ; 
        LAYER met3 ;
            RECT 20.800 145.725 93.700 146.125 ; 
            RECT 21.300 146.525 93.200 146.925 ; 
            RECT 55.300 147.325 76.700 147.725 ; 
            RECT 30.800 148.125 74.700 148.525 ; 
            RECT 30.300 148.925 74.200 149.325 ; 
            RECT 20.300 149.725 72.200 150.125 ; 
            RECT 44.800 150.525 73.200 150.925 ; 
            RECT 45.300 151.325 72.700 151.725 ; 
            RECT 52.300 152.125 55.200 152.525 ; 
            RECT 56.800 152.925 57.700 153.325 ; 
            RECT 53.800 153.725 56.700 154.125 ; 
            RECT 32.800 154.525 44.200 154.925 ; 
            RECT 33.300 155.325 43.200 155.725 ; 
            RECT 2.300 156.125 73.700 156.525 ; 
            RECT 43.300 156.925 96.700 157.325 ; 
            RECT 51.800 157.725 97.700 158.125 ; 
            RECT 50.300 158.525 56.200 158.925 ; 
    END 
END int1_gm 
END LIBRARY 

