# Signal probability above 1

lifetime_years = 10.0
stress_temperature_c = 125.0
stress_supply_v = 1.8
signal_probability = 1.1
