* The cell has no VSS port, so x1 on line 4 joins the part's VSS to an
* inner net.
.subckt part_supply_port A Y VDD
x1 A Y VDD VSS gentle_inv_1
.ends

.subckt gentle_inv_1 A Y VDD VSS
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
