cell = "cm6t"
[targets]
rsnm_mv = { min = 250, guard = 50, corners = ["tt_warm"] }
