* ebufn_1 tables by hand: the cell, a load of the index less Z's capacitance,
* and a switch that holds Z at a rail until before an enabling edge
.lib "${models}" tt
.temp 25
.include "${netlist}"
vvpwr vpwr 0 1.8
va a 0 pwl(0 0 1 0)
vte te_b 0 pwl(0 0 1 0)
xdut a te_b 0 0 vpwr vpwr z sky130_fd_sc_hd__ebufn_1
cz z 0 1f
vrail rail 0 pwl(0 0 1 0)
vhold hold 0 pwl(0 0 1 0)
shold z rail hold 0 swhold
.model swhold sw vt=0.9 vh=0.1 ron=100 roff=1e14
.end
