name = "cm10t"
ports = ["BL", "BLB"
