kit = "sky130"

[pair
device = "pfet_01v8_lvt"
finger_w_um = 5.0
