VERSION 5.8 ; 
MACRO int1_gm ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 125.960 BY 190.075 ;
    PIN inp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 161.475 125.960 161.875 ; 
        END 
    END inp 
    PIN inn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 162.275 125.960 162.675 ; 
        END 
    END inn 
    PIN outp 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 163.075 125.960 163.475 ; 
        END 
    END outp 
    PIN outn 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 163.875 125.960 164.275 ; 
        END 
    END outn 
    PIN vcm 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 164.675 125.960 165.075 ; 
        END 
    END vcm 
    PIN iref 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 165.475 125.960 165.875 ; 
        END 
    END iref 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 166.275 125.960 166.675 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 167.075 125.960 167.475 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 125.960 190.075 ; 
        LAYER met1 ;
            RECT 0.000 0.000 125.960 190.075 ; 
        LAYER met2 ;
            RECT 0.000 0.000 125.960 190.075 ; 
        LAYER met3 ;
            RECT 29.800 167.875 78.700 168.275 ; 
            RECT 33.800 168.675 103.700 169.075 ; 
            RECT 36.300 169.475 104.200 169.875 ; 
            RECT 38.300 170.275 104.700 170.675 ; 
            RECT 34.800 171.075 100.700 171.475 ; 
            RECT 20.800 171.875 91.200 172.275 ; 
            RECT 27.800 172.675 90.700 173.075 ; 
            RECT 26.800 173.475 90.200 173.875 ; 
            RECT 28.800 174.275 80.200 174.675 ; 
            RECT 3.800 175.075 69.700 175.475 ; 
            RECT 3.300 175.875 69.200 176.275 ; 
            RECT 19.800 176.675 79.200 177.075 ; 
            RECT 21.300 177.475 78.200 177.875 ; 
            RECT 23.300 178.275 24.200 178.675 ; 
            RECT 18.800 179.075 23.200 179.475 ; 
            RECT 20.300 179.875 24.700 180.275 ; 
            RECT 18.300 180.675 22.700 181.075 ; 
            RECT 36.800 181.475 37.700 181.875 ; 
            RECT 33.300 182.275 34.700 182.675 ; 
            RECT 32.800 183.075 35.700 183.475 ; 
            RECT 35.800 183.875 38.200 184.275 ; 
            RECT 21.800 184.675 25.200 185.075 ; 
            RECT 7.800 185.475 27.700 185.875 ; 
            RECT 8.800 186.275 26.700 186.675 ; 
            RECT 81.300 187.075 82.700 187.475 ; 
            RECT 8.300 187.875 80.700 188.275 ; 
            RECT 16.300 188.675 101.200 189.075 ; 
            RECT 11.800 189.475 53.200 189.875 ; 
    END 
END int1_gm 
END LIBRARY 

