Edge cases' operating point: the gate bias that each bias cell delivers through the drawn wiring

Vdd VDD 0 {vdd}

* One unit cell on the smallest rings
Xone RFIN1 RFOUT1 VDD IBIAS1 0 edge_one
Rin1 RFIN1 0 50
Vout1 RFOUT1 0 {vdd}
Iref1 VDD IBIAS1 100u

* Twelve unit cells on the search's smallest rings
Xmany RFIN2 RFOUT2 VDD IBIAS2 0 edge_many
Rin2 RFIN2 0 50
Vout2 RFOUT2 0 {vdd}
Iref2 VDD IBIAS2 100u

* Two unit cells on the largest rings
Xlarge RFIN3 RFOUT3 VDD IBIAS3 0 edge_large
Rin3 RFIN3 0 50
Vout3 RFOUT3 0 {vdd}
Iref3 VDD IBIAS3 100u

* Two unit cells with passives at the ends of their ranges
Xparts RFIN4 RFOUT4 VDD IBIAS4 0 edge_parts
Rin4 RFIN4 0 50
Vout4 RFOUT4 0 {vdd}
Iref4 VDD IBIAS4 100u

.control
op
let vgb_one = v(xone.vgb)
let vgb_many = v(xmany.vgb)
let vgb_large = v(xlarge.vgb)
let vgb_parts = v(xparts.vgb)
print vgb_one vgb_many vgb_large vgb_parts
.endc
.end
