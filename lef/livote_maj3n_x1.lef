VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO livote_maj3n_x1
    CLASS CORE  ;
    FOREIGN livote_maj3n_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 10.56 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 8.03 2.86 8.29 3.02 ;
                RECT 9.95 2.86 10.21 3.02 ;
                RECT 9.95 0.76 10.21 0.92 ;
                RECT 8.08 2.86 8.72 3.02 ;
                RECT 8.56 2.44 8.72 3.02 ;
                RECT 8.56 2.44 9.2 2.6 ;
                RECT 9.04 2.44 9.68 2.6 ;
                RECT 9.52 2.02 9.68 2.6 ;
                RECT 9.52 2.02 10.16 2.18 ;
                RECT 9.52 2.44 9.68 3.02 ;
                RECT 9.52 2.86 10.16 3.02 ;
                RECT 10 0.76 10.16 1.34 ;
                RECT 10 1.18 10.16 1.76 ;
                RECT 10 1.6 10.16 2.18 ;
        END
    END Y
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.83 1.6 1.09 1.76 ;
                RECT 5.63 1.6 5.89 1.76 ;
                RECT 0.88 1.6 1.04 2.18 ;
                RECT 0.88 2.02 1.52 2.18 ;
                RECT 1.36 2.02 2 2.18 ;
                RECT 1.84 2.02 2.48 2.18 ;
                RECT 2.32 2.02 2.96 2.18 ;
                RECT 2.8 2.02 3.44 2.18 ;
                RECT 3.28 1.18 3.44 1.76 ;
                RECT 3.28 1.18 3.92 1.34 ;
                RECT 3.28 1.6 3.44 2.18 ;
                RECT 3.76 1.18 4.4 1.34 ;
                RECT 4.24 1.18 4.88 1.34 ;
                RECT 4.72 1.18 5.36 1.34 ;
                RECT 5.2 1.18 5.84 1.34 ;
                RECT 5.68 1.18 5.84 1.76 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.79 1.6 2.05 1.76 ;
                RECT 2.75 1.6 3.01 1.76 ;
                RECT 1.84 1.6 2.48 1.76 ;
                RECT 2.32 1.6 2.96 1.76 ;
        END
    END B
    PIN C
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 3.71 1.6 3.97 1.76 ;
                RECT 6.59 1.6 6.85 1.76 ;
                RECT 3.76 1.6 4.4 1.76 ;
                RECT 4.24 1.6 4.4 2.18 ;
                RECT 4.24 2.02 4.88 2.18 ;
                RECT 4.72 2.02 5.36 2.18 ;
                RECT 5.2 2.02 5.84 2.18 ;
                RECT 5.68 2.02 6.32 2.18 ;
                RECT 6.16 1.6 6.32 2.18 ;
                RECT 6.16 1.6 6.8 1.76 ;
        END
    END C
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 10.56 4 ;
                RECT 0.35 2.86 0.61 3.02 ;
                RECT 2.27 2.86 2.53 3.02 ;
                RECT 4.19 2.86 4.45 3.02 ;
                RECT 5.15 2.86 5.41 3.02 ;
                RECT 7.07 2.86 7.33 3.02 ;
                RECT 8.99 2.86 9.25 3.02 ;
                RECT 0.4 2.86 0.56 3.44 ;
                RECT 0.4 3.28 0.56 3.86 ;
                RECT 2.32 2.86 2.48 3.44 ;
                RECT 2.32 3.28 2.48 3.86 ;
                RECT 4.24 2.86 4.4 3.44 ;
                RECT 4.24 2.86 4.88 3.02 ;
                RECT 4.24 3.28 4.4 3.86 ;
                RECT 4.72 2.86 5.36 3.02 ;
                RECT 7.12 2.86 7.28 3.44 ;
                RECT 7.12 3.28 7.28 3.86 ;
                RECT 9.04 2.86 9.2 3.44 ;
                RECT 9.04 3.28 9.2 3.86 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 10.56 0.22 ;
                RECT 2.27 0.76 2.53 0.92 ;
                RECT 7.07 0.76 7.33 0.92 ;
                RECT 2.32 -0.08 2.48 0.5 ;
                RECT 2.32 0.34 2.48 0.92 ;
                RECT 7.12 -0.08 7.28 0.5 ;
                RECT 7.12 0.34 7.28 0.92 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 7.55 1.6 7.81 1.76 ;
            RECT 8.51 1.6 8.77 1.76 ;
            RECT 9.47 1.6 9.73 1.76 ;
            RECT 1.31 2.86 1.57 3.02 ;
            RECT 3.23 2.86 3.49 3.02 ;
            RECT 6.11 2.86 6.37 3.02 ;
            RECT 0.35 0.76 0.61 0.92 ;
            RECT 4.19 0.76 4.45 0.92 ;
            RECT 5.15 0.76 5.41 0.92 ;
            RECT 0.4 0.76 0.56 1.34 ;
            RECT 0.4 1.18 0.56 1.76 ;
            RECT 0.4 1.6 0.56 2.18 ;
            RECT 0.4 2.02 0.56 2.6 ;
            RECT 0.4 2.44 1.04 2.6 ;
            RECT 0.88 2.44 1.52 2.6 ;
            RECT 1.36 2.44 1.52 3.02 ;
            RECT 1.36 2.44 2 2.6 ;
            RECT 1.84 2.44 2.48 2.6 ;
            RECT 2.32 2.44 2.96 2.6 ;
            RECT 2.735 2.415 3.025 2.625 ;
            RECT 8.08 1.6 8.24 2.18 ;
            RECT 8.015 1.575 8.305 1.785 ;
            RECT 8.08 2.02 8.24 2.6 ;
            RECT 8.015 2.415 8.305 2.625 ;
            RECT 9.04 1.6 9.68 1.76 ;
            RECT 8.975 1.575 9.265 1.785 ;
            RECT 3.28 2.86 3.92 3.02 ;
            RECT 3.695 2.835 3.985 3.045 ;
            RECT 4.24 0.76 4.88 0.92 ;
            RECT 4.655 0.735 4.945 0.945 ;
            RECT 7.6 0.76 7.76 1.34 ;
            RECT 7.535 0.735 7.825 0.945 ;
            RECT 7.6 1.18 8.24 1.34 ;
            RECT 7.6 2.02 7.76 2.6 ;
            RECT 7.535 1.995 7.825 2.205 ;
            RECT 7.6 2.44 7.76 3.02 ;
            RECT 7.535 2.835 7.825 3.045 ;
            RECT 8.08 1.18 8.72 1.34 ;
            RECT 8.56 1.18 8.72 1.76 ;
            RECT 8.56 1.6 8.72 2.18 ;
            RECT 8.495 1.995 8.785 2.205 ;
            RECT 5.2 0.76 5.84 0.92 ;
            RECT 5.68 0.76 6.32 0.92 ;
            RECT 6.16 0.76 6.8 0.92 ;
            RECT 6.16 2.44 6.32 3.02 ;
            RECT 6.16 2.44 6.8 2.6 ;
            RECT 6.64 0.76 6.8 1.34 ;
            RECT 6.64 1.18 7.28 1.34 ;
            RECT 6.64 2.44 7.28 2.6 ;
            RECT 7.12 1.18 7.28 1.76 ;
            RECT 7.12 1.6 7.28 2.18 ;
            RECT 7.12 1.6 7.76 1.76 ;
            RECT 7.12 2.02 7.28 2.6 ;
        LAYER Metal2 ;
            RECT 2.735 2.42 3.025 2.62 ;
            RECT 8.015 1.58 8.305 1.78 ;
            RECT 8.015 2.42 8.305 2.62 ;
            RECT 8.975 1.58 9.265 1.78 ;
            RECT 2.88 2.42 3.36 2.62 ;
            RECT 3.36 2.42 3.84 2.62 ;
            RECT 3.84 2.42 4.32 2.62 ;
            RECT 4.32 2.42 4.8 2.62 ;
            RECT 4.8 2.42 5.28 2.62 ;
            RECT 5.28 2.42 5.76 2.62 ;
            RECT 5.76 2.42 6.24 2.62 ;
            RECT 6.24 2.42 6.72 2.62 ;
            RECT 6.72 2.42 7.2 2.62 ;
            RECT 7.2 2.42 7.68 2.62 ;
            RECT 7.68 2.42 8.16 2.62 ;
            RECT 8.16 1.58 8.64 1.78 ;
            RECT 8.64 1.58 9.12 1.78 ;
            RECT 3.695 2.84 3.985 3.04 ;
            RECT 4.655 0.74 4.945 0.94 ;
            RECT 7.535 0.74 7.825 0.94 ;
            RECT 7.535 2 7.825 2.2 ;
            RECT 7.535 2.84 7.825 3.04 ;
            RECT 8.495 2 8.785 2.2 ;
            RECT 3.84 2.84 4.32 3.04 ;
            RECT 4.32 2.84 4.8 3.04 ;
            RECT 4.8 0.74 5.28 0.94 ;
            RECT 4.8 2.84 5.28 3.04 ;
            RECT 5.28 0.74 5.76 0.94 ;
            RECT 5.28 2.84 5.76 3.04 ;
            RECT 5.76 0.74 6.24 0.94 ;
            RECT 5.76 2.84 6.24 3.04 ;
            RECT 6.24 0.74 6.72 0.94 ;
            RECT 6.24 2.84 6.72 3.04 ;
            RECT 6.72 0.74 7.2 0.94 ;
            RECT 6.72 2.84 7.2 3.04 ;
            RECT 7.2 0.74 7.68 0.94 ;
            RECT 7.2 2.84 7.68 3.04 ;
            RECT 7.68 2 8.16 2.2 ;
            RECT 8.16 2 8.64 2.2 ;
    END
END livote_maj3n_x1
END LIBRARY

