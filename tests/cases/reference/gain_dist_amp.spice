* Stand-in for dist_amp whose transconductance follows the reference: 895 A/V per ampere into IBIAS,
* so S21 at 5 GHz is about 6.5 dB with 100 uA and 5.6 dB with 90 uA. Every other row holds.
.subckt dist_amp RFIN RFOUT VDD IBIAS VSS
Rin RFIN VSS 50
Bgm out VSS I = 895 * V(RFIN) * I(Vsense)
Rout out VSS 50
Cout out RFOUT 1n
Rfeedback RFIN out 2k
Vsense IBIAS reference 0
Rreference reference VSS 6k
Rsupply VDD VSS 600
.ends dist_amp
