* The second device has only three nodes (the body is missing);
* its statement starts on line 7.
.subckt garbled A Y VDD VSS
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

*
MM2 Y A VDD sg13_lv_pmos
+ w=1.12u l=0.13u ng=1 m=1
.ends
