* Stand-in for dist_amp whose supply current follows the reference: VDD draws 219 times the current
* into IBIAS, so at 1.32 V the bench draws 29.04 mW with 100 uA and 31.94 mW with 110 uA.
* The RF path is a matched transconductance of 10 dB, AC-coupled to RFOUT, with a weak feedback resistor.
.subckt dist_amp RFIN RFOUT VDD IBIAS VSS
Rin RFIN VSS 50
Gm out VSS RFIN VSS 0.12649
Rout out VSS 50
Cout out RFOUT 1n
Rfeedback RFIN out 2k
Vsense IBIAS reference 0
Rreference reference VSS 6k
Fsupply VDD VSS Vsense 219
.ends dist_amp
