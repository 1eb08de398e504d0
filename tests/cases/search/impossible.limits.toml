# The specification with S21 of 20 dB, which no design meets
kind = "analog"
kit = "ihp-sg13g2"

# Corners
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"

# Binding rows
[[spec]]
name = "gain"
figure = "sp.s21_db"
min = 20
unit = "dB"
about = "S21 at 5 GHz, 50 ohm ports"

[[spec]]
name = "gain_mismatch"
figure = "sp.s21_db"
min = 6
unit = "dB"
samples = 30
corners = ["tt"]
reason = "mismatch is sampled at the typical corner, 30 fixed seeds, and every sample must hold"
about = "S21 at 5 GHz over 30 mismatch samples"

[[spec]]
name = "bandwidth"
figure = "sp.bw_ghz"
min = 10
unit = "GHz"
about = "width of the band around 5 GHz in which S21 stays above its 5 GHz value less 3 dB, within the 0.1 to 40 GHz sweep"

[[spec]]
name = "input_match"
figure = "sp.s11_max_db"
max = -10
unit = "dB"
about = "largest S11 from 0.1 GHz to 10 GHz"

[[spec]]
name = "output_match"
figure = "sp.s22_max_db"
max = -10
unit = "dB"
about = "largest S22 from 0.1 GHz to 10 GHz"

[[spec]]
name = "dc_power"
figure = "sp.pdc_mw"
max = 30
unit = "mW"
about = "DC power drawn from every bench source, the drain feed through RFOUT included"

[[spec]]
name = "stability"
figure = "sp.mu_min"
min = 1.001
about = "smallest of mu and mu-prime from 0.1 GHz to 40 GHz; mu must exceed 1"

# Stretch rows
[[spec]]
name = "gain_ripple"
figure = "sp.ripple_db"
max = 1
unit = "dB"
stretch = true
about = "largest minus smallest S21 from 0.1 GHz to 10 GHz"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 6
unit = "dB"
stretch = true
about = "noise figure at 5 GHz from a 50 ohm source"

[[spec]]
name = "output_p1db"
figure = "p1db.op1db_dbm"
min = 0
unit = "dBm"
stretch = true
about = "output power at 1 dB gain compression, single tone at 5 GHz"

[[spec]]
name = "group_delay_spread"
figure = "sp.gd_spread_ps"
max = 10
unit = "ps"
stretch = true
about = "largest minus smallest group delay of S21 from 0.1 GHz to 10 GHz"

[[spec]]
name = "area"
figure = "dist_amp.area_um2"
max = 800000
unit = "um2"
stretch = true
about = "bounding box of the laid-out amplifier, 0.8 mm2"

[[spec]]
name = "output_ip3"
figure = "twotone.oip3_dbm"
min = 10
unit = "dBm"
stretch = true
about = "output third-order intercept from a two-tone transient with tones near 5 GHz"
