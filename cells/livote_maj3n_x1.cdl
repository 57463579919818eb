************************************************************************
* Library Name: livote
* Cell Name:    livote_maj3n_x1
* View Name:    schematic
************************************************************************

.SUBCKT livote_maj3n_x1 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP0 N1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP1 N1 B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MN0 N1 A X1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN1 X1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP2 N2 B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP3 N2 C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MN2 N2 C X2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN3 X2 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP4 N3 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP5 N3 C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MN4 N3 A X3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN5 X3 C VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP6 Y N1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP7 Y N2 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP8 Y N3 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MN6 Y N1 X4 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN7 X4 N2 X5 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN8 X5 N3 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ENDS
