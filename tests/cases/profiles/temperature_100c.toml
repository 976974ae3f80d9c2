# Stress at 100 C

lifetime_years = 10.0
stress_temperature_c = 100.0
stress_supply_v = 1.8
signal_probability = 0.5
