# Negative lifetime

lifetime_years = -1.0
stress_temperature_c = 125.0
stress_supply_v = 1.8
signal_probability = 0.5
