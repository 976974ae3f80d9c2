* runs that switch the force on a three-state output: the default charge
* tolerance, because a tighter one stops ngspice where the force switches
option chgtol=1e-14
