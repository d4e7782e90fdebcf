* A kit cell placed as a part on line 3; the kit's cells are not in the file.
.subckt part_kit_cell A Y VDD VSS
x1 A Y VDD VSS sg13g2_inv_1
.ends
