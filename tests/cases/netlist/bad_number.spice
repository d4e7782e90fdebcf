* w=abc on line 3 is not a number.
.subckt bad_number A Y VDD VSS
MM1 Y A VSS VSS sg13_lv_nmos w=abc l=0.13u ng=1 m=1
.ends
