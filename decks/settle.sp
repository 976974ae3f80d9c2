* output level at the end of one half window
meas tran level find v(${output}) at=${at}
