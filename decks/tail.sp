* energy runs: gear integration and tight tolerances, so that the long steps of a
* hold stay accurate, and the operating point's gmin, so that the current comes
* back to the leakage that leakage.sp measured
option method=gear reltol=3e-6 trtol=1 chgtol=1e-17 abstol=1e-14 gmin=1e-15
