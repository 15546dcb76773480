cell = "cm10t"
[devices
NL = { w = 0.84 }
