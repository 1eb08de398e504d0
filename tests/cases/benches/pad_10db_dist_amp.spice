* Stand-in for dist_amp: a matched 10 dB T pad, with loads on VDD and IBIAS
* The shunt arm returns the bias tee's DC current to VSS.
.subckt dist_amp RFIN RFOUT VDD IBIAS VSS
.param gain = {sqrt(10)}
Rin RFIN mid {50*(gain - 1)/(gain + 1)}
Rout mid RFOUT {50*(gain - 1)/(gain + 1)}
Rshunt mid VSS {100*gain/(gain*gain - 1)}
Rvdd VDD VSS 599.5
Rref IBIAS VSS 7k
.ends dist_amp
