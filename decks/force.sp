* a three-state output forced through a conductance, with a sense source for its current
v_sense_${pin} ${net} f_${pin} 0
b_force_${pin} f_${pin} 0 i=v(g_${pin})*(v(f_${pin})-v(r_${pin}))
v_g_${pin} g_${pin} 0 pwl(0 0 1 0)
v_r_${pin} r_${pin} 0 pwl(0 0 1 0)
