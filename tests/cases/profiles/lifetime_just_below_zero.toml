# Lifetime just below 0

lifetime_years = -1e-9
stress_temperature_c = 125.0
stress_supply_v = 1.8
signal_probability = 0.5
