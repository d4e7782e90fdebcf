[[spec]]
name = "inv_1_area"
figure = "gentle_inv_1.area_um2"
max = 5.4432
unit = "um2"

[[spec]]
name = "other"
figure = "latch.capture_errors"
max = 0
