* Majority of three from kit gates, for comparison with the livote voters
* The extracted kit netlists are included in front of this file.

* A&C from sg13g2_and2_1, then !(A&B | B&C | A&C) from sg13g2_a221oi_1, then sg13g2_inv_1
.subckt kit_majority Y A B C VDD VSS
Xand AC A C VDD VSS sg13g2_and2_1
Xaoi YB A B B C AC VDD VSS sg13g2_a221oi_1
Xinv Y YB VDD VSS sg13g2_inv_1
.ends

* The same without the inverter: Y is the majority of the inverted inputs
.subckt kit_majority_inverting Y A B C VDD VSS
Xand AC A C VDD VSS sg13g2_and2_1
Xaoi Y A B B C AC VDD VSS sg13g2_a221oi_1
.ends
