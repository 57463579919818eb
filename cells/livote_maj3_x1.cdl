************************************************************************
* Library Name: livote
* Cell Name:    livote_maj3_x1
* View Name:    schematic
************************************************************************

* Mirror AND-NOR stage: the pull-up has the same series pairs as the
* pull-down, which is valid because majority is self-dual, and keeps the
* PMOS stack two high.
.SUBCKT livote_maj3_x1 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP0 QAB A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP1 YB B QAB VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP2 QBC B YB VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP3 VDD C QBC VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP4 QCA C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP5 YB A QCA VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MN0 XAB A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN1 YB B XAB VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN2 XBC B YB VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN3 VSS C XBC VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN4 XCA C VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN5 YB A XCA VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP6 Y YB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MN6 Y YB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ENDS
