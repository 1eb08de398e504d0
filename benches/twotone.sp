Distributed amplifier output third-order intercept, two tones at 4.9 and 5.1 GHz

* Tones and record
* Both tones and their third-order products at 4.7 and 5.3 GHz lie on a 0.1 GHz grid, so the
* record of 10 ns holds a whole number of periods of each. Each tone is -20 dBm available, which
* puts the products 54 to 62 dB below the tones at the three corners.
* The run starts from the DC operating point (no uic). It settles for 20 ns, because the gate bias
* drifts with a time constant of about 20 ns once the tones start, and after 1 ns that drift still
* raised the floor at the products by about 20 dB.
.param low = 4.9g high = 5.1g level = -20
.param amplitude = {sqrt(8 * 50 * 1e-3 * 10^(level / 10))}
.csparam low = {low}
.csparam high = {high}
.csparam amplitude = {amplitude}

Xdut RFIN RFOUT VDD IBIAS VSS dist_amp
Vss VSS 0 0

* Source of 50 ohm with both tones in series
Vlow source tone dc 0 sin(0 {amplitude} {low})
Vhigh tone 0 dc 0 sin(0 {amplitude} {high})
Rsource source RFIN 50

* Bias tee at RFOUT into the load
Vdrain drainfeed 0 {vdd}
Lchoke drainfeed RFOUT 1m
Cblock load RFOUT 1u
Rload load 0 50

* Supply through its bond wire
Vdd supply 0 {vdd}
Lbondvdd supply vddwire 1n
Rbondvdd vddwire VDD 0.5

* Reference current from the supply through its bond wire
Vref reffeed 0 {vdd}
Iref reffeed refwire 100u
Lbondref refwire refpad 1n
Rbondref refpad IBIAS 0.5

.control
tran 2.5p 30n 20n 2.5p

* Resample the load voltage onto the fixed grid and write the tones
linearize v(load)
wrdata twotone.txt v(load)
echo low_hz high_hz amplitude_v > twotone_tones.txt
echo $&low $&high $&amplitude >> twotone_tones.txt
.endc
.end
