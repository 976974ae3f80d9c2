* tail runs: gear integration and tight tolerances, so that the long steps of a
* hold stay accurate, and the operating point's gmin, so that the current comes
* back to the leakage that leakage.sp measured
option method=gear reltol=1e-5 trtol=1 gmin=1e-15
