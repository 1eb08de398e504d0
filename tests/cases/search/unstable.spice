* A stand-in amplifier whose output shows a negative resistance, so that mu falls below 1
* Written for the search's screen test only; it is no design.
.subckt dist_amp RFIN RFOUT VDD IBIAS VSS
Rin RFIN VSS 60
Gain RFOUT VSS RFIN VSS 0.04
Rneg RFOUT out_neg -35
Cdc out_neg VSS 10p
Rload VDD VSS 100
Rbias IBIAS VSS 6k
.ends dist_amp
