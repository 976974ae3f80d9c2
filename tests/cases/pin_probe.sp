* pin_probe: A loads only a 5 fF capacitor, Y copies A
.subckt pin_probe A VGND VNB VPB VPWR Y
c_a A VGND 5f

* Copy A through an ideal controlled source so that Y draws no current from A or the supply
e_y Y VGND A VGND 1

* supply leakage
r_leak VPWR VGND 1g
.ends
