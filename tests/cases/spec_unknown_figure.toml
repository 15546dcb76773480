cell = "cm6t"
[targets]
rnsm_mv = { min = 250, guard = 50 }
