* Inverter for the placement and routing tests (the form cells/export.sh
* writes for gentle_inv_1).
.subckt inv A Y VDD VSS
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
