* one N device with its drain on Y, one wire to VSS and one inside the group
.subckt node A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
Cw0 Y VSS 1e-15
Cw1 Y Y 5e-15
.ends node
