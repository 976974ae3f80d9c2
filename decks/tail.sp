* energy runs: trapezoidal integration, under which the trapezoid rule over the
* run's own points gives each capacitance exactly the charge that its voltages
* call for, with tight tolerances for the short-circuit current, and the
* operating point's gmin, so that the current comes back to the leakage that
* leakage.sp measured
option method=trap reltol=3e-6 trtol=1 chgtol=1e-17 abstol=1e-14 gmin=1e-15
