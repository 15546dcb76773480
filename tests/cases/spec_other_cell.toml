cell = "cm10t"
[targets]
rsnm_mv = { min = 250, guard = 50 }
