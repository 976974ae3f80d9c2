# Profile without a stress supply

lifetime_years = 10.0
stress_temperature_c = 125.0
signal_probability = 0.5
