* supply_coupled: A is coupled to VPWR through 5 fF, so each input edge moves
* exactly C·V of charge through the supply, and Y copies A
.subckt supply_coupled A VGND VNB VPB VPWR Y
c_couple A VPWR 5f

* Copy A through an ideal controlled source so that Y draws no current from A or the supply
e_y Y VGND A VGND 1

* supply leakage
r_leak VPWR VGND 1g
.ends
