kit = "nokit"

[pair]
device = "pfet_01v8_lvt"
finger_w_um = 5.0
l_um = 1.0
fingers = 8

[mirror]
device = "nfet_01v8_lvt"
finger_w_um = 5.0
l_um = 4.0
fingers = 4
