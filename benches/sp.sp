Distributed amplifier S-parameters, bias tee at RFOUT and bond wires on the supplies

* Points an octave
* 32 is the short form that CI runs, and the post script refuses a coarser grid, because the VDD
* resonance near 0.5 GHz is only about 0.1 GHz wide. A longer form sets sp_points higher, for example
* to 64. The short form keeps the whole sweep, because the stability row needs mu up to 40 GHz.
.param sp_points = 32
.csparam sp_points = {sp_points}
.csparam Rbase = 50

* Reference current into IBIAS, and the common inductance between every VSS pin and the bench
* ground, which 0 ties straight to the ground
.param iref = 100u
.param lvss = 0

Xdut RFIN RFOUT VDD IBIAS VSS dist_amp
Lvss VSS 0 {lvss}

* Ports
Vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
Vport2 port2 0 dc 0 ac 1 portnum 2 z0 50

* Bias tee at RFOUT, which carries the drain line's current
Vdrain drainfeed 0 {vdd}
Lchoke drainfeed RFOUT 1m
Cblock port2 RFOUT 1u

* Supply through its bond wire
Vdd supply 0 {vdd}
Lbondvdd supply vddwire 1n
Rbondvdd vddwire VDD 0.5

* Reference current from the supply through its bond wire
Vref reffeed 0 {vdd}
Iref reffeed refwire {iref}
Lbondref refwire refpad 1n
Rbondref refpad IBIAS 0.5

.control
* Write each source's voltage and current for the DC power
op
print v(supply) i(vdd) v(drainfeed) i(vdrain) v(reffeed) i(vref) > sp_dc.txt

* Start at 5 GHz / 2^6 and stop at 40 GHz = 5 GHz * 2^3, so that 5 GHz and 40 GHz are grid points
* and the points below 0.1 GHz give the band's lower edge
sp oct $&sp_points 78.125meg 40g
wrs2p sp.s2p
.endc
.end
