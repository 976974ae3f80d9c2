* charge into a floating output while the force ramps it
meas tran pin_charge integ i(v_sense_${pin}) from=${start} to=${stop}
