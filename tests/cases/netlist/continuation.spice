* One device card spread over continuation lines, with a comment
* between two of them.
.subckt cont A Y VDD VSS
MM1 Y A VSS VSS
+ sg13_lv_nmos
* a comment line inside the statement
+ w=1.48u l=0.13u
+ ng=2 m=2
MM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
