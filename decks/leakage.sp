* static supply current of one input state; gmin is lowered so that it does not swamp off-state leakage
option gmin=1e-15
op
print vvpwr#branch
option gmin=1e-12
