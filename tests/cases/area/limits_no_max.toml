[[spec]]
name = "inv_1_area"
figure = "gentle_inv_1.area_um2"
unit = "um2"
