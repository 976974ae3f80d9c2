* current through the force at one time
meas tran current find i(v_sense_${pin}) at=${at}
