* Stand-in for dist_amp: a matched 6.02 dB T pad, with loads on VDD and IBIAS
* Through the bias tee at 1.2 V, the pad draws 24 mA, VDD draws 2 mA through 599.5 ohm and the bond
* wire's 0.5 ohm, and IBIAS sits at 0.7 V on 7 kohm.
.subckt dist_amp RFIN RFOUT VDD IBIAS VSS
Rin RFIN mid {50/3}
Rout mid RFOUT {50/3}
Rshunt mid VSS {200/3}
Rvdd VDD VSS 599.5
Rref IBIAS VSS 7k
.ends dist_amp
