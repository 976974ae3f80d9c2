# Test model without a time exponent

[calibration]
shift_mv = 30.0
lifetime_years = 10.0
temperature_c = 125.0
overdrive_v = 0.7
source = "calibration point"

[time]
assumption = "time exponent"

[overdrive]
exponent = 3.0
assumption = "overdrive exponent"

[duty]
half = 0.5
source = "50% point"
rule = "linear"
assumption = "linear elsewhere"

[threshold]
current_per_square_na = 100.0
vds_mv = 50.0
assumption = "constant current"

[worked]
cell = "sky130_fd_sc_hd__nand2_1"
device = "XMPA"
model = "sky130_fd_pr__pfet_01v8_hvt"
w_um = 1.0
l_um = 0.15
vth0_v = -0.69901
run = "test value"
lifetime_years = 10.0
stress_supply_v = 1.8
duty = 0.5
overdrive_v = 1.10099
shift_mv = 58.36
