* back to the settings of the delay and energy runs
option method=trap reltol=1e-3 trtol=7 chgtol=1e-14 abstol=1e-12 gmin=1e-12
