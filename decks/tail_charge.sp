* supply charge over one hold, and the supply current at its end
meas tran supply_charge integ i(vvpwr) from=${start} to=${stop}
meas tran supply_current find i(vvpwr) at=${at}
