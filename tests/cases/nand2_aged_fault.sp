* nand2_1 aged by hand for 1000 years: A falls with B high, rise delay of Y
.lib "${models}" tt
.temp 25

* supply and the held input
vvpwr vpwr 0 1.8
vb b 0 1.8

* A falls from 100 ps, 20% to 80% in 53.1329 ps, so 0 to 100% in 88.5549 ps
va a 0 pwl(0 1.8 100p 1.8 188.5549p 0)

* load
cy y 0 10f

* pFETs, each gate pin 125.742 mV above its gate net
XMPA y a_bti vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
VBTI_XMPA a_bti a 0.125742
XMPB y b_bti vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
VBTI_XMPB b_bti b 0.125742

* nFETs, unshifted
XMNA y a nb 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB nb b 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* fixed 0.5 ps step
.tran 0.5p 1n 0 0.5p
.meas tran delay_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.end
