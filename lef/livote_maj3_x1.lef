VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO livote_maj3_x1
    CLASS CORE  ;
    FOREIGN livote_maj3_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.68 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.35 2.86 0.61 3.02 ;
                RECT 0.35 0.76 0.61 0.92 ;
                RECT 0.4 0.76 0.56 1.34 ;
                RECT 0.4 1.18 0.56 1.76 ;
                RECT 0.4 1.6 0.56 2.18 ;
                RECT 0.4 2.02 0.56 2.6 ;
                RECT 0.4 2.44 0.56 3.02 ;
        END
    END Y
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.79 1.6 2.05 1.76 ;
                RECT 6.59 1.6 6.85 1.76 ;
                RECT 1.84 1.6 2.48 1.76 ;
                RECT 2.32 1.6 2.48 2.18 ;
                RECT 2.32 2.02 2.96 2.18 ;
                RECT 2.8 2.02 3.44 2.18 ;
                RECT 3.28 2.02 3.92 2.18 ;
                RECT 3.76 2.02 4.4 2.18 ;
                RECT 4.24 2.02 4.88 2.18 ;
                RECT 4.72 2.02 5.36 2.18 ;
                RECT 5.2 2.02 5.84 2.18 ;
                RECT 5.68 2.02 6.32 2.18 ;
                RECT 6.16 1.6 6.32 2.18 ;
                RECT 6.16 1.6 6.8 1.76 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 2.75 1.6 3.01 1.76 ;
                RECT 3.71 1.6 3.97 1.76 ;
                RECT 2.8 1.6 3.44 1.76 ;
                RECT 3.28 1.6 3.92 1.76 ;
        END
    END B
    PIN C
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 4.67 1.6 4.93 1.76 ;
                RECT 5.63 1.6 5.89 1.76 ;
                RECT 4.72 1.6 5.36 1.76 ;
                RECT 5.2 1.6 5.84 1.76 ;
        END
    END C
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 7.68 4 ;
                RECT 1.31 2.86 1.57 3.02 ;
                RECT 5.15 2.86 5.41 3.02 ;
                RECT 1.36 2.86 1.52 3.44 ;
                RECT 1.36 3.28 1.52 3.86 ;
                RECT 5.2 2.86 5.36 3.44 ;
                RECT 5.2 3.28 5.36 3.86 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 7.68 0.22 ;
                RECT 1.31 0.76 1.57 0.92 ;
                RECT 5.15 0.76 5.41 0.92 ;
                RECT 1.36 -0.08 1.52 0.5 ;
                RECT 1.36 0.34 1.52 0.92 ;
                RECT 5.2 -0.08 5.36 0.5 ;
                RECT 5.2 0.34 5.36 0.92 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.83 1.6 1.09 1.76 ;
            RECT 3.23 2.86 3.49 3.02 ;
            RECT 7.07 2.86 7.33 3.02 ;
            RECT 3.23 0.76 3.49 0.92 ;
            RECT 7.07 0.76 7.33 0.92 ;
            RECT 0.88 1.18 1.04 1.76 ;
            RECT 0.88 1.18 1.52 1.34 ;
            RECT 0.88 1.6 1.04 2.18 ;
            RECT 0.88 2.02 1.04 2.6 ;
            RECT 0.88 2.44 1.52 2.6 ;
            RECT 1.36 1.18 2 1.34 ;
            RECT 1.36 2.44 2 2.6 ;
            RECT 1.84 0.76 2 1.34 ;
            RECT 1.84 0.76 2.48 0.92 ;
            RECT 1.84 2.44 2 3.02 ;
            RECT 1.84 2.86 2.48 3.02 ;
            RECT 2.32 0.76 2.96 0.92 ;
            RECT 2.32 2.86 2.96 3.02 ;
            RECT 2.8 0.76 3.44 0.92 ;
            RECT 2.8 2.86 3.44 3.02 ;
            RECT 3.28 0.76 3.92 0.92 ;
            RECT 3.76 0.76 4.4 0.92 ;
            RECT 4.24 0.76 4.88 0.92 ;
            RECT 4.72 0.76 4.88 1.34 ;
            RECT 4.72 1.18 5.36 1.34 ;
            RECT 5.2 1.18 5.84 1.34 ;
            RECT 5.68 0.76 5.84 1.34 ;
            RECT 5.68 0.76 6.32 0.92 ;
            RECT 6.16 0.76 6.8 0.92 ;
            RECT 6.64 0.76 7.28 0.92 ;
            RECT 7.12 0.76 7.28 1.34 ;
            RECT 7.12 1.18 7.28 1.76 ;
            RECT 7.12 1.6 7.28 2.18 ;
            RECT 7.12 2.02 7.28 2.6 ;
            RECT 7.12 2.44 7.28 3.02 ;
    END
END livote_maj3_x1
END LIBRARY

