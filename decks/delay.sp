* delay and transition of one output edge
meas tran delay trig v(${input}) val=${input_threshold} ${input_edge}=1 td=${start} targ v(${output}) val=${output_threshold} ${output_edge}=1 td=${start}
meas tran transition trig v(${output}) val=${slew_from} ${output_edge}=1 td=${start} targ v(${output}) val=${slew_to} ${output_edge}=1 td=${start}
