* Stand-in for dist_amp of kit devices: one cascode between rppd terminations, biased from IBIAS
* The diode takes the 100 uA reference, and the common-source device mirrors it through rhigh.
.subckt dist_amp RFIN RFOUT VDD IBIAS VSS
XRgate RFIN VSS VSS rppd w=4u l=0.5u
XCcouple RFIN gate cap_cmim w=26u l=26u
XRbias gate IBIAS VSS rhigh w=0.5u l=6u
XMref IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMcs mid gate VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
XMcg RFOUT VDD mid VSS sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XRdrain RFOUT VDD VSS rppd w=4u l=0.5u
XCdecouple VDD VSS cap_cmim w=75u l=75u
.ends dist_amp
