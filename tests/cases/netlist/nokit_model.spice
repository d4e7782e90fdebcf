* A model from no kit at all, on line 3.
.subckt nokit_model A Y VDD VSS
MM1 Y A VSS VSS nokit_nfet w=0.74u l=0.13u
.ends
