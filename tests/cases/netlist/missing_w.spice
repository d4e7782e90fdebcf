* The device on line 3 has no w=.
.subckt missing_w A Y VDD VSS
MM1 Y A VSS VSS sg13_lv_nmos l=0.13u ng=1 m=1
.ends
