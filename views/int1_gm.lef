VERSION 5.8 ; 
MACRO int1_gm ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 130.000 BY 191.995 ;
    PIN inp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 163.395 130.000 163.795 ; 
        END 
    END inp 
    PIN inn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 164.195 130.000 164.595 ; 
        END 
    END inn 
    PIN outp 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 164.995 130.000 165.395 ; 
        END 
    END outp 
    PIN outn 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 165.795 130.000 166.195 ; 
        END 
    END outn 
    PIN vcm 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 166.595 130.000 166.995 ; 
        END 
    END vcm 
    PIN iref 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 167.395 130.000 167.795 ; 
        END 
    END iref 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 168.195 130.000 168.595 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 168.995 130.000 169.395 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 130.000 191.995 ; 
        LAYER met1 ;
            RECT 0.000 0.000 130.000 191.995 ; 
        LAYER met2 ;
            RECT 0.000 0.000 130.000 191.995 ; 
        LAYER met3 ;
            RECT 29.800 169.795 80.700 170.195 ; 
            RECT 33.800 170.595 103.700 170.995 ; 
            RECT 36.300 171.395 104.200 171.795 ; 
            RECT 38.300 172.195 104.700 172.595 ; 
            RECT 34.800 172.995 100.700 173.395 ; 
            RECT 20.800 173.795 106.200 174.195 ; 
            RECT 27.800 174.595 93.700 174.995 ; 
            RECT 26.800 175.395 93.200 175.795 ; 
            RECT 28.800 176.195 80.200 176.595 ; 
            RECT 3.800 176.995 69.700 177.395 ; 
            RECT 3.300 177.795 69.200 178.195 ; 
            RECT 19.800 178.595 79.200 178.995 ; 
            RECT 21.300 179.395 78.700 179.795 ; 
            RECT 23.300 180.195 24.200 180.595 ; 
            RECT 18.800 180.995 23.200 181.395 ; 
            RECT 20.300 181.795 24.700 182.195 ; 
            RECT 18.300 182.595 22.700 182.995 ; 
            RECT 36.800 183.395 37.700 183.795 ; 
            RECT 33.300 184.195 34.700 184.595 ; 
            RECT 32.800 184.995 35.700 185.395 ; 
            RECT 35.800 185.795 38.200 186.195 ; 
            RECT 21.800 186.595 25.200 186.995 ; 
            RECT 7.800 187.395 27.700 187.795 ; 
            RECT 8.800 188.195 26.700 188.595 ; 
            RECT 104.800 188.995 106.700 189.395 ; 
            RECT 8.300 189.795 107.200 190.195 ; 
            RECT 15.800 190.595 101.200 190.995 ; 
            RECT 11.800 191.395 50.200 191.795 ; 
    END 
END int1_gm 
END LIBRARY 

