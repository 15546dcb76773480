cell = "cm6t"
[targets
rsnm_mv = { min = 250 }
