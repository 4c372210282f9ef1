VERSION 5.8 ; 
MACRO int1_gm ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 226.160 BY 163.670 ;
    PIN inp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 143.870 226.160 144.270 ; 
        END 
    END inp 
    PIN inn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 144.670 226.160 145.070 ; 
        END 
    END inn 
    PIN outp 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 145.470 226.160 145.870 ; 
        END 
    END outp 
    PIN outn 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 146.270 226.160 146.670 ; 
        END 
    END outn 
    PIN vcm 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 147.070 226.160 147.470 ; 
        END 
    END vcm 
    PIN iref 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 147.870 226.160 148.270 ; 
        END 
    END iref 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 148.670 226.160 149.070 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 149.470 226.160 149.870 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 226.160 163.670 ; 
        LAYER met1 ;
            RECT 0.000 0.000 226.160 163.670 ; 
        LAYER met2 ;
            RECT 0.000 0.000 226.160 163.670 ; 
        LAYER met3 ;
            RECT 21.300 150.270 27.200 150.670 ; 
            RECT 18.800 151.070 27.700 151.470 ; 
            RECT 9.800 151.870 15.700 152.270 ; 
            RECT 9.300 152.670 31.200 153.070 ; 
            RECT 8.800 153.470 30.700 153.870 ; 
            RECT 19.300 154.270 117.200 154.670 ; 
            RECT 6.800 155.070 118.200 155.470 ; 
            RECT 7.300 155.870 117.700 156.270 ; 
            RECT 15.800 156.670 52.700 157.070 ; 
            RECT 13.300 157.470 14.200 157.870 ; 
            RECT 14.300 158.270 17.200 158.670 ; 
            RECT 3.800 159.070 33.200 159.470 ; 
            RECT 1.300 159.870 33.700 160.270 ; 
            RECT 2.300 160.670 8.700 161.070 ; 
            RECT 1.800 161.470 24.200 161.870 ; 
            RECT 22.800 162.270 54.200 162.670 ; 
            RECT 14.800 163.070 52.200 163.470 ; 
    END 
END int1_gm 
END LIBRARY 

