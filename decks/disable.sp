* disable delay: input threshold to the last time that the current through the force falls to a tenth
meas tran input_time when v(${input})=${input_threshold} ${input_edge}=1 from=${start} to=${stop}
meas tran tenth_time when i(v_sense_${pin})=${tenth} ${current_edge}=LAST from=${start} to=${stop}
meas tran nine_tenths_time when i(v_sense_${pin})=${nine_tenths} ${current_edge}=LAST from=${start} to=${stop}
