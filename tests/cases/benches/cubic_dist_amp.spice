* Stand-in for dist_amp: a memoryless cubic y = a1 x - a3 x^3 from RFIN to the load
* RFIN is matched by 50 ohm. The current source drives 50 ohm at RFOUT in parallel with the
* 50 ohm load, so the load voltage is 25 ohm times its current. With a1 = 2 and a3 = 9.171 the
* input 1 dB point lies at -5 dBm available, midway between two steps of the p1db bench. The cube
* is written as a product, because ngspice takes x**3 of a negative x as |x|^3.
.subckt dist_amp RFIN RFOUT VDD IBIAS VSS
.param a1 = 2 a3 = 9.171
Rin RFIN VSS 50
Bcubic VSS RFOUT I = (a1 - a3*v(RFIN, VSS)*v(RFIN, VSS))*v(RFIN, VSS)/25
Rout RFOUT VSS 50
Rvdd VDD VSS 599.5
Rref IBIAS VSS 7k
.ends dist_amp
