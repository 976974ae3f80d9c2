# Signal probability at 0

lifetime_years = 10.0
stress_temperature_c = 125.0
stress_supply_v = 1.8
signal_probability = 0.0
