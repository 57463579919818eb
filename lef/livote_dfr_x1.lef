VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO livote_dfr_x1
    CLASS CORE  ;
    FOREIGN livote_dfr_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 17.76 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 17.15 2.86 17.41 3.02 ;
                RECT 17.15 0.76 17.41 0.92 ;
                RECT 17.2 0.76 17.36 1.34 ;
                RECT 17.2 1.18 17.36 1.76 ;
                RECT 17.2 1.6 17.36 2.18 ;
                RECT 17.2 2.02 17.36 2.6 ;
                RECT 17.2 2.44 17.36 3.02 ;
        END
    END Q
    PIN CLK
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 10.43 1.6 10.69 1.76 ;
                RECT 10 1.6 10.64 1.76 ;
        END
    END CLK
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.35 2.86 0.61 3.02 ;
                RECT 0.83 0.76 1.09 0.92 ;
                RECT 0.4 0.76 0.56 1.34 ;
                RECT 0.4 0.76 1.04 0.92 ;
                RECT 0.4 1.18 0.56 1.76 ;
                RECT 0.4 1.6 0.56 2.18 ;
                RECT 0.4 2.02 0.56 2.6 ;
                RECT 0.4 2.44 0.56 3.02 ;
        END
    END D
    PIN RESET_B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 5.63 1.6 5.89 1.76 ;
                RECT 6.59 1.6 6.85 1.76 ;
                RECT 5.68 1.6 6.32 1.76 ;
                RECT 6.16 1.6 6.8 1.76 ;
        END
    END RESET_B
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 17.76 4 ;
                RECT 3.23 2.86 3.49 3.02 ;
                RECT 4.19 2.86 4.45 3.02 ;
                RECT 6.11 2.86 6.37 3.02 ;
                RECT 8.03 2.86 8.29 3.02 ;
                RECT 9.95 2.86 10.21 3.02 ;
                RECT 16.19 2.86 16.45 3.02 ;
                RECT 3.28 2.86 3.44 3.44 ;
                RECT 3.28 2.86 3.92 3.02 ;
                RECT 3.28 3.28 3.44 3.86 ;
                RECT 3.76 2.86 4.4 3.02 ;
                RECT 6.16 2.86 6.32 3.44 ;
                RECT 6.16 3.28 6.32 3.86 ;
                RECT 8.08 2.86 8.24 3.44 ;
                RECT 8.08 3.28 8.24 3.86 ;
                RECT 10 2.86 10.16 3.44 ;
                RECT 10 3.28 10.16 3.86 ;
                RECT 16.24 2.86 16.4 3.44 ;
                RECT 16.24 3.28 16.4 3.86 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 17.76 0.22 ;
                RECT 3.23 0.76 3.49 0.92 ;
                RECT 6.11 0.76 6.37 0.92 ;
                RECT 9.95 0.76 10.21 0.92 ;
                RECT 16.19 0.76 16.45 0.92 ;
                RECT 3.28 -0.08 3.44 0.5 ;
                RECT 3.28 0.34 3.44 0.92 ;
                RECT 6.16 -0.08 6.32 0.5 ;
                RECT 6.16 0.34 6.32 0.92 ;
                RECT 10 -0.08 10.16 0.5 ;
                RECT 10 0.34 10.16 0.92 ;
                RECT 16.24 -0.08 16.4 0.5 ;
                RECT 16.24 0.34 16.4 0.92 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.83 1.6 1.09 1.76 ;
            RECT 1.31 1.6 1.57 1.76 ;
            RECT 1.79 1.6 2.05 1.76 ;
            RECT 2.27 1.6 2.53 1.76 ;
            RECT 2.75 1.6 3.01 1.76 ;
            RECT 4.67 1.6 4.93 1.76 ;
            RECT 7.55 1.6 7.81 1.76 ;
            RECT 9.47 1.6 9.73 1.76 ;
            RECT 12.35 1.6 12.61 1.76 ;
            RECT 12.83 1.6 13.09 1.76 ;
            RECT 13.31 1.6 13.57 1.76 ;
            RECT 13.79 1.6 14.05 1.76 ;
            RECT 15.71 1.6 15.97 1.76 ;
            RECT 16.67 1.6 16.93 1.76 ;
            RECT 1.31 2.86 1.57 3.02 ;
            RECT 5.15 2.86 5.41 3.02 ;
            RECT 7.07 2.86 7.33 3.02 ;
            RECT 8.99 2.86 9.25 3.02 ;
            RECT 10.91 2.86 11.17 3.02 ;
            RECT 11.87 2.86 12.13 3.02 ;
            RECT 12.83 2.86 13.09 3.02 ;
            RECT 13.79 2.86 14.05 3.02 ;
            RECT 15.23 2.86 15.49 3.02 ;
            RECT 1.79 0.76 2.05 0.92 ;
            RECT 4.19 0.76 4.45 0.92 ;
            RECT 8.03 0.76 8.29 0.92 ;
            RECT 8.99 0.76 9.25 0.92 ;
            RECT 10.91 0.76 11.17 0.92 ;
            RECT 12.35 0.76 12.61 0.92 ;
            RECT 13.31 0.76 13.57 0.92 ;
            RECT 14.27 0.76 14.53 0.92 ;
            RECT 15.23 0.76 15.49 0.92 ;
            RECT 1.36 0.76 1.52 1.34 ;
            RECT 1.295 0.735 1.585 0.945 ;
            RECT 1.36 1.18 1.52 1.76 ;
            RECT 1.36 1.6 2 1.76 ;
            RECT 10.48 0.76 11.12 0.92 ;
            RECT 10.415 0.735 10.705 0.945 ;
            RECT 10.96 0.76 11.12 1.34 ;
            RECT 10.96 1.18 11.12 1.76 ;
            RECT 10.96 1.6 11.12 2.18 ;
            RECT 10.895 1.575 11.185 1.785 ;
            RECT 10.96 2.02 11.12 2.6 ;
            RECT 10.96 2.44 11.12 3.02 ;
            RECT 12.88 1.6 13.52 1.76 ;
            RECT 12.815 1.575 13.105 1.785 ;
            RECT 15.695 1.575 15.985 1.785 ;
            RECT 0.88 1.6 1.04 2.18 ;
            RECT 0.88 2.02 1.52 2.18 ;
            RECT 1.36 2.02 2 2.18 ;
            RECT 1.84 2.02 2.48 2.18 ;
            RECT 2.32 1.6 2.48 2.18 ;
            RECT 2.32 2.02 2.96 2.18 ;
            RECT 2.735 1.995 3.025 2.205 ;
            RECT 12.4 1.6 12.56 2.18 ;
            RECT 12.4 2.02 13.04 2.18 ;
            RECT 12.335 1.995 12.625 2.205 ;
            RECT 12.88 2.02 13.52 2.18 ;
            RECT 13.36 2.02 14 2.18 ;
            RECT 13.84 1.6 14 2.18 ;
            RECT 13.775 1.995 14.065 2.205 ;
            RECT 15.28 0.76 15.44 1.34 ;
            RECT 15.28 1.18 15.44 1.76 ;
            RECT 15.28 1.6 15.44 2.18 ;
            RECT 15.28 2.02 15.44 2.6 ;
            RECT 15.215 1.995 15.505 2.205 ;
            RECT 15.28 2.44 15.44 3.02 ;
            RECT 1.36 2.44 1.52 3.02 ;
            RECT 1.36 2.44 2 2.6 ;
            RECT 1.84 0.76 2 1.34 ;
            RECT 1.84 1.18 2.48 1.34 ;
            RECT 1.84 2.44 2.48 2.6 ;
            RECT 2.255 1.155 2.545 1.365 ;
            RECT 2.32 2.44 2.96 2.6 ;
            RECT 2.8 2.44 3.44 2.6 ;
            RECT 3.28 2.44 3.92 2.6 ;
            RECT 3.76 2.02 3.92 2.6 ;
            RECT 3.76 2.02 4.4 2.18 ;
            RECT 4.24 2.02 4.88 2.18 ;
            RECT 4.72 1.18 4.88 1.76 ;
            RECT 4.655 1.155 4.945 1.365 ;
            RECT 4.72 1.6 4.88 2.18 ;
            RECT 2.8 1.18 2.96 1.76 ;
            RECT 2.8 1.18 3.44 1.34 ;
            RECT 3.28 1.18 3.92 1.34 ;
            RECT 3.76 0.76 3.92 1.34 ;
            RECT 3.76 0.76 4.4 0.92 ;
            RECT 4.24 0.76 4.88 0.92 ;
            RECT 4.72 0.76 5.36 0.92 ;
            RECT 5.2 0.76 5.36 1.34 ;
            RECT 5.2 1.18 5.36 1.76 ;
            RECT 5.2 1.6 5.36 2.18 ;
            RECT 5.2 2.02 5.36 2.6 ;
            RECT 5.2 2.44 5.36 3.02 ;
            RECT 5.2 2.44 5.84 2.6 ;
            RECT 5.68 2.44 6.32 2.6 ;
            RECT 6.16 2.44 6.8 2.6 ;
            RECT 6.64 2.44 6.8 3.02 ;
            RECT 6.575 2.835 6.865 3.045 ;
            RECT 13.36 2.86 14 3.02 ;
            RECT 13.295 2.835 13.585 3.045 ;
            RECT 13.84 2.86 14.48 3.02 ;
            RECT 14.32 0.76 14.48 1.34 ;
            RECT 14.32 1.18 14.48 1.76 ;
            RECT 14.32 1.6 14.48 2.18 ;
            RECT 14.32 2.02 14.48 2.6 ;
            RECT 14.32 2.44 14.48 3.02 ;
            RECT 9.52 1.6 9.68 2.18 ;
            RECT 9.52 2.02 9.68 2.6 ;
            RECT 9.455 2.415 9.745 2.625 ;
            RECT 11.92 1.18 12.08 1.76 ;
            RECT 11.92 1.18 12.56 1.34 ;
            RECT 11.92 1.6 12.08 2.18 ;
            RECT 11.92 2.02 12.08 2.6 ;
            RECT 11.92 2.44 12.56 2.6 ;
            RECT 12.4 1.18 13.04 1.34 ;
            RECT 12.4 2.44 13.04 2.6 ;
            RECT 12.88 0.76 13.04 1.34 ;
            RECT 12.88 0.76 13.52 0.92 ;
            RECT 12.88 2.44 13.04 3.02 ;
            RECT 12.815 2.415 13.105 2.625 ;
            RECT 15.76 2.02 15.92 2.6 ;
            RECT 15.76 2.02 16.4 2.18 ;
            RECT 15.695 2.415 15.985 2.625 ;
            RECT 16.24 1.6 16.4 2.18 ;
            RECT 16.24 1.6 16.88 1.76 ;
            RECT 7.6 1.6 7.76 2.18 ;
            RECT 7.6 1.6 8.24 1.76 ;
            RECT 7.6 2.02 8.24 2.18 ;
            RECT 8.08 1.6 8.72 1.76 ;
            RECT 8.08 2.02 8.24 2.6 ;
            RECT 8.08 2.44 8.72 2.6 ;
            RECT 8.56 0.76 8.72 1.34 ;
            RECT 8.56 0.76 9.2 0.92 ;
            RECT 8.56 1.18 8.72 1.76 ;
            RECT 8.56 2.44 8.72 3.02 ;
            RECT 8.56 2.86 9.2 3.02 ;
            RECT 7.12 0.76 7.28 1.34 ;
            RECT 7.12 0.76 7.76 0.92 ;
            RECT 7.12 1.18 7.28 1.76 ;
            RECT 7.12 1.6 7.28 2.18 ;
            RECT 7.12 2.02 7.28 2.6 ;
            RECT 7.12 2.44 7.28 3.02 ;
            RECT 7.6 0.76 8.24 0.92 ;
            RECT 8.08 0.76 8.24 1.34 ;
            RECT 8.015 1.155 8.305 1.365 ;
            RECT 11.44 0.76 11.6 1.34 ;
            RECT 11.44 0.76 12.08 0.92 ;
            RECT 11.44 1.18 11.6 1.76 ;
            RECT 11.375 1.155 11.665 1.365 ;
            RECT 11.44 1.6 11.6 2.18 ;
            RECT 11.44 2.02 11.6 2.6 ;
            RECT 11.44 2.44 11.6 3.02 ;
            RECT 11.44 2.86 12.08 3.02 ;
            RECT 11.92 0.76 12.56 0.92 ;
            RECT 15.71 1.46 15.97 1.6 ;
        LAYER Metal2 ;
            RECT 1.295 0.74 1.585 0.94 ;
            RECT 10.415 0.74 10.705 0.94 ;
            RECT 10.895 1.58 11.185 1.78 ;
            RECT 12.815 1.58 13.105 1.78 ;
            RECT 15.695 1.58 15.985 1.78 ;
            RECT 1.44 0.74 1.92 0.94 ;
            RECT 1.92 0.74 2.4 0.94 ;
            RECT 2.4 0.74 2.88 0.94 ;
            RECT 2.88 0.74 3.36 0.94 ;
            RECT 3.36 0.74 3.84 0.94 ;
            RECT 3.84 0.74 4.32 0.94 ;
            RECT 4.32 0.74 4.8 0.94 ;
            RECT 4.8 0.74 5.28 0.94 ;
            RECT 5.28 0.74 5.76 0.94 ;
            RECT 5.76 0.74 6.24 0.94 ;
            RECT 6.24 0.74 6.72 0.94 ;
            RECT 6.72 0.74 7.2 0.94 ;
            RECT 7.2 0.74 7.68 0.94 ;
            RECT 7.68 0.74 8.16 0.94 ;
            RECT 8.16 0.74 8.64 0.94 ;
            RECT 8.64 0.74 9.12 0.94 ;
            RECT 9.12 0.74 9.6 0.94 ;
            RECT 9.6 0.74 10.08 0.94 ;
            RECT 10.08 0.74 10.56 0.94 ;
            RECT 11.04 1.58 11.52 1.78 ;
            RECT 11.52 1.58 12 1.78 ;
            RECT 12 1.58 12.48 1.78 ;
            RECT 12.48 1.58 12.96 1.78 ;
            RECT 12.96 1.58 13.44 1.78 ;
            RECT 13.44 1.58 13.92 1.78 ;
            RECT 13.92 1.58 14.4 1.78 ;
            RECT 14.4 1.58 14.88 1.78 ;
            RECT 14.88 1.58 15.36 1.78 ;
            RECT 15.36 1.58 15.84 1.78 ;
            RECT 2.735 2 3.025 2.2 ;
            RECT 12.335 2 12.625 2.2 ;
            RECT 13.775 2 14.065 2.2 ;
            RECT 15.215 2 15.505 2.2 ;
            RECT 2.88 2 3.36 2.2 ;
            RECT 3.36 2 3.84 2.2 ;
            RECT 3.84 2 4.32 2.2 ;
            RECT 4.32 2 4.8 2.2 ;
            RECT 4.8 2 5.28 2.2 ;
            RECT 5.28 2 5.76 2.2 ;
            RECT 5.76 2 6.24 2.2 ;
            RECT 6.24 2 6.72 2.2 ;
            RECT 6.72 2 7.2 2.2 ;
            RECT 7.2 2 7.68 2.2 ;
            RECT 7.68 2 8.16 2.2 ;
            RECT 8.16 2 8.64 2.2 ;
            RECT 8.64 2 9.12 2.2 ;
            RECT 9.12 2 9.6 2.2 ;
            RECT 9.6 2 10.08 2.2 ;
            RECT 10.08 2 10.56 2.2 ;
            RECT 10.56 2 11.04 2.2 ;
            RECT 11.04 2 11.52 2.2 ;
            RECT 11.52 2 12 2.2 ;
            RECT 12 2 12.48 2.2 ;
            RECT 13.92 2 14.4 2.2 ;
            RECT 14.4 2 14.88 2.2 ;
            RECT 14.88 2 15.36 2.2 ;
            RECT 2.255 1.16 2.545 1.36 ;
            RECT 4.655 1.16 4.945 1.36 ;
            RECT 2.4 1.16 2.88 1.36 ;
            RECT 2.88 1.16 3.36 1.36 ;
            RECT 3.36 1.16 3.84 1.36 ;
            RECT 3.84 1.16 4.32 1.36 ;
            RECT 4.32 1.16 4.8 1.36 ;
            RECT 6.575 2.84 6.865 3.04 ;
            RECT 13.295 2.84 13.585 3.04 ;
            RECT 6.72 2.84 7.2 3.04 ;
            RECT 7.2 2.84 7.68 3.04 ;
            RECT 7.68 2.84 8.16 3.04 ;
            RECT 8.16 2.84 8.64 3.04 ;
            RECT 8.64 2.84 9.12 3.04 ;
            RECT 9.12 2.84 9.6 3.04 ;
            RECT 9.6 2.84 10.08 3.04 ;
            RECT 10.08 2.84 10.56 3.04 ;
            RECT 10.56 2.84 11.04 3.04 ;
            RECT 11.04 2.84 11.52 3.04 ;
            RECT 11.52 2.84 12 3.04 ;
            RECT 12 2.84 12.48 3.04 ;
            RECT 12.48 2.84 12.96 3.04 ;
            RECT 12.96 2.84 13.44 3.04 ;
            RECT 9.455 2.42 9.745 2.62 ;
            RECT 12.815 2.42 13.105 2.62 ;
            RECT 15.695 2.42 15.985 2.62 ;
            RECT 9.6 2.42 10.08 2.62 ;
            RECT 10.08 2.42 10.56 2.62 ;
            RECT 10.56 2.42 11.04 2.62 ;
            RECT 11.04 2.42 11.52 2.62 ;
            RECT 11.52 2.42 12 2.62 ;
            RECT 12 2.42 12.48 2.62 ;
            RECT 12.48 2.42 12.96 2.62 ;
            RECT 12.96 2.42 13.44 2.62 ;
            RECT 13.44 2.42 13.92 2.62 ;
            RECT 13.92 2.42 14.4 2.62 ;
            RECT 14.4 2.42 14.88 2.62 ;
            RECT 14.88 2.42 15.36 2.62 ;
            RECT 15.36 2.42 15.84 2.62 ;
            RECT 8.015 1.16 8.305 1.36 ;
            RECT 11.375 1.16 11.665 1.36 ;
            RECT 8.16 1.16 8.64 1.36 ;
            RECT 8.64 1.16 9.12 1.36 ;
            RECT 9.12 1.16 9.6 1.36 ;
            RECT 9.6 1.16 10.08 1.36 ;
            RECT 10.08 1.16 10.56 1.36 ;
            RECT 10.56 1.16 11.04 1.36 ;
            RECT 11.04 1.16 11.52 1.36 ;
    END
END livote_dfr_x1
END LIBRARY

