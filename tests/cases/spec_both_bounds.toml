cell = "cm6t"
[targets]
rsnm_mv = { min = 250, max = 900, guard = 50 }
