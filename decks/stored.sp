* a latch's held leakage: gear integration, whose current settles without the
* alternation that trapezoidal integration leaves on long steps, and the
* operating point's gmin, so that the held level's current is comparable with
* leakage.sp's
option method=gear reltol=3e-6 trtol=1 chgtol=1e-17 abstol=1e-14 gmin=1e-15
