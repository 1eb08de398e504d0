Distributed amplifier noise figure at 5 GHz from a 50 ohm source

Xdut RFIN RFOUT VDD IBIAS VSS dist_amp
Vss VSS 0 0

* Source of 50 ohm, the input of the noise analysis
Vsource source 0 dc 0 ac 1
Rsource source RFIN 50

* Bias tee at RFOUT into the load
* The load is noiseless, because the noise figure counts only the source and the amplifier.
Vdrain drainfeed 0 {vdd}
Lchoke drainfeed RFOUT 1m
Cblock load RFOUT 1u
Rload load 0 50 noisy=0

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
* Sum the output noise by device at the one frequency
noise v(load) vsource lin 1 5g 5g 1
setplot noise1

* Write every contribution, then the total, the source's share and the source's temperature
print all > noise_contributions.txt
print onoise_spectrum onoise_rsource @rsource[temp] > noise.txt
.endc
.end
