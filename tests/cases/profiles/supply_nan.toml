# Stress supply not a number

lifetime_years = 10.0
stress_temperature_c = 125.0
stress_supply_v = nan
signal_probability = 0.5
