* A two-cell extracted amplifier cut down to the lines that the bench's fixed inductances rewrite
.subckt dist_amp RFIN RFOUT VDD IBIAS VSS
XM1 xu1_D.t0 VDD.t1 mid1 VSS sg13_lv_nmos w=60u l=0.13u ng=12 rfmode=1
XM2 mid2 VDD.t2 xu2_D.t0 VSS sg13_lv_nmos w=60u l=0.13u ng=12 rfmode=1
X3 plate1 xu1_G.t0 cap_cmim l=26u w=26u
X4 plate2 xu2_G.t0 cap_cmim l=26u w=26u
X5 VDD.t3 bypass1 VSS rppd l=0.5u w=10u
X6 VDD.t4 bypass2 VSS rppd l=0.5u w=10u
X7 bypass1 VSS.t1 cap_cmim l=26u w=26u
X8 bypass2 VSS.t2 cap_cmim l=26u w=26u
X9 dstart.t0 VDD.t5 VSS rppd l=0.5u w=4u
R0 VDD.t1 VDD 0.5
R1 VSS.t1 VSS 0.25
.ends dist_amp
