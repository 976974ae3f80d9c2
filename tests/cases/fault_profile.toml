# Mission profile of the ageing fault check

# A lifetime of 1000 years gives a shift of 125.74 mV at duty 0.5. Every planted
# fault then moves the rise delay of nand2_1 at 53.13 ps and 10 fF by more than
# three times the check's limit. At 10 years a doubled shift would move it by
# less than twice the limit.
lifetime_years = 1000.0

# the model's calibration temperature
stress_temperature_c = 125.0

# VPWR and VPB under stress
stress_supply_v = 1.8

# every input high half the time
signal_probability = 0.5
