* charge into one input pin over one edge
meas tran pin_charge integ i(${source}) from=${start} to=${stop}
