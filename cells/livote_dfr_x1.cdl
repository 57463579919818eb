************************************************************************
* Library Name: livote
* Cell Name:    livote_dfr_x1
* View Name:    schematic
************************************************************************

* Static master-slave D flip-flop, rising edge, with asynchronous
* active-low reset. M1 and M2 store the master's value, S1 and S2 the
* slave's. The cell buffers its own clock (CB, CK), so that three of
* them share nothing but their pins.
.SUBCKT livote_dfr_x1 Q CLK D RESET_B VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B
* clock inverters
MP0 CB CLK VDD VDD sg13_lv_pmos w=800.00n l=130.00n ng=1
MN0 CB CLK VSS VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MP1 CK CB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MN1 CK CB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
* master transmission gate, open while CLK is low
MP2 M1 CK D VDD sg13_lv_pmos w=800.00n l=130.00n ng=1
MN2 M1 CB D VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
* master feedback inverter from M2 to M1, clocked on while CLK is high
MP3 MA M2 VDD VDD sg13_lv_pmos w=800.00n l=130.00n ng=1
MP4 M1 CB MA VDD sg13_lv_pmos w=800.00n l=130.00n ng=1
MN3 M1 CK MB VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MN4 MB M2 VSS VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
* M2 = NAND(M1, RESET_B)
MP5 M2 M1 VDD VDD sg13_lv_pmos w=800.00n l=130.00n ng=1
MP6 M2 RESET_B VDD VDD sg13_lv_pmos w=800.00n l=130.00n ng=1
MN5 M2 M1 MX VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MN6 MX RESET_B VSS VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
* slave transmission gate from M2, open while CLK is high
MP7 S1 CB M2 VDD sg13_lv_pmos w=800.00n l=130.00n ng=1
MN7 S1 CK M2 VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
* slave feedback F = NAND(S2, RESET_B) through a gate open while CLK is low
MP8 F S2 VDD VDD sg13_lv_pmos w=800.00n l=130.00n ng=1
MP9 F RESET_B VDD VDD sg13_lv_pmos w=800.00n l=130.00n ng=1
MN8 F S2 SY VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MN9 SY RESET_B VSS VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MP10 S1 CK F VDD sg13_lv_pmos w=800.00n l=130.00n ng=1
MN10 S1 CB F VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
* S2 = !S1 and Q = !S1
MP11 S2 S1 VDD VDD sg13_lv_pmos w=800.00n l=130.00n ng=1
MN11 S2 S1 VSS VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MP12 Q S1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MN12 Q S1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ENDS
