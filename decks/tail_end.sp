* back to the settings of the delay and energy runs
option method=trap reltol=1e-4 trtol=1 chgtol=1e-14 abstol=1e-12 gmin=1e-12
