* delay and energy runs: a charge tolerance far below the few femtocoulombs
* that an edge draws beyond a heavy load's own charge
option chgtol=1e-16
