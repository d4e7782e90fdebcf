* The simulation form of a kit device, an X call, on line 3.
.subckt x_instance A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
