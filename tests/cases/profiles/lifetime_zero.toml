# Lifetime of 0

lifetime_years = 0.0
stress_temperature_c = 125.0
stress_supply_v = 1.8
signal_probability = 0.5
