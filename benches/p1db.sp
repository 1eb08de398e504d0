Distributed amplifier output 1 dB compression, single tone at 5 GHz stepped in power

* Tone and record
* Every step starts from the DC operating point (no uic), so the choke already carries the drain
* current and the DC block already holds the supply. The signal settles in about 0.2 ns, so 1 ns
* of settling is kept before a record of 2 ns, 10 periods, on a fixed 2.5 ps grid.
.param tone = 5g
.csparam tone = {tone}

Xdut RFIN RFOUT VDD IBIAS VSS dist_amp
Vss VSS 0 0

* Source of 50 ohm, its amplitude set at each step
Vtone source 0 dc 0 sin(0 0 {tone})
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
* Step the available power from the small-signal reference at -30 dBm
* This is the short form that CI runs. For a longer form, step by 1 dB from -12 dBm.
echo step power_dbm amplitude_v tone_hz > p1db_steps.txt
let index = 0
foreach power -30 -20 -12 -10 -8 -6 -4 -2 0 2 4 6 8
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($power / 10))
  alter @vtone[sin] = [ 0 $&amplitude $&tone ]
  tran 2.5p 3n 1n 2.5p

  * Resample the load voltage onto the fixed grid and list the step
  linearize v(load)
  wrdata p1db_{$&index}.txt v(load)
  echo $&index $power $&amplitude $&tone >> p1db_steps.txt
  let index = index + 1
end
.endc
.end
