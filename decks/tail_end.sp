* back to the settings of the delay and energy runs
option method=trap reltol=1e-3 trtol=7 gmin=1e-12
