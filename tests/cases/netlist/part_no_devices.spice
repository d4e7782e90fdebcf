* Part gentle_empty, opened on line 6, holds no devices.
.subckt part_no_devices A Y VDD VSS
x1 A Y VDD VSS gentle_empty
.ends

.subckt gentle_empty A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ends
