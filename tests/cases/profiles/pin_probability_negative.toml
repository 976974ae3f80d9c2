# Pin probability below 0

lifetime_years = 10.0
stress_temperature_c = 125.0
stress_supply_v = 1.8
signal_probability = 0.5

[pins]
"sky130_fd_sc_hd__nand2_1/A" = -0.1
