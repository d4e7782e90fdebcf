* A good inverter, written by hand in the form xschem exports, with
* a few of the things the reader must take: upper-case keywords,
* blank lines, comments, plain metres and nano units.

.SUBCKT inv_good A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MM1 Y A VSS VSS sg13_lv_nmos w=7.4e-07 l=130n ng=1 m=1

MM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
