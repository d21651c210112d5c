* arq_split_1 with its Q_N port left off
.subckt arq_split_1 A Q VDD VSS
X1 n1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X4 n1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X5 Q n1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X7 Q n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
