[[spec]]
name   = "area_one"
figure = "cell_one.area_um2"
max    = 2.5024
unit   = "um2"

[[spec]]
name   = "area_two"
figure = "cell_two.area_um2"
max    = 5.0048
unit   = "um2"
