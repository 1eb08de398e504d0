* A two-cell extracted amplifier cut down to the lines that the wiring study rewrites
.subckt dist_amp RFIN RFOUT VDD IBIAS VSS
XM1 xu1_D VDD mid1 VSS sg13_lv_nmos w=60u l=0.13u ng=12 pre_layout=0 rfmode=1
XM2 mid2 VDD xu2_D VSS sg13_lv_nmos w=60u l=0.13u ng=12 pre_layout=0 rfmode=1
X3 plate1 xu1_G cap_cmim l=26u w=26u
X4 plate2 xu2_G cap_cmim l=26u w=26u
X5 VDD bypass1 VSS rppd l=0.5u w=10u
X6 VDD bypass2 VSS rppd l=0.5u w=10u
X7 dstart VDD VSS rppd l=0.5u w=4u
.ends dist_amp
