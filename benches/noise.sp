* sadmpd noise: output noise of the closed channel at {gain} and {iph}
* sadmpd_core alone, driven from the pins as the trim register passes them after reset (sel = 0)
.include ../cells/sadmpd_core.spice
.include channel.inc

* The rppd operating point needs the first full Newton step skipped, as in the ac deck.
* KLU gives wrong .noise results, so this deck keeps the default Sparse solver.
.option noopiter

* noise input, small-signal photocurrent out of pd like iph
iac pd 0 dc 0 ac 1

* run temperature in kelvin, and the range as a control vector
bkelvin kelvin 0 v = temper + 273.15
.csparam range_high = {gain}

.control
* run temperature, and the channel's own transimpedance at 1 kHz
op
let temp_k = v(kelvin)
ac lin 1 1k 1k
let rf_ohm = abs(v(out))

* spectrum for the datasheet's plot, 20 points a decade from 10 Hz
noise v(out) iac dec 20 10 100meg
setplot noise1
let density = onoise_spectrum
wrdata noise_spectrum.dat onoise_spectrum

* 1 kHz to 10 MHz, each device's share in a file for the post script. Every noise run
* makes two plots, so this run's integrated noise is noise4.
noise v(out) iac dec 20 1k 10meg 1
setplot noise4
print all > noise_sources.txt

* points 20, 60 and 100 of the spectrum are 100 Hz, 10 kHz and 1 MHz
let out_nv_100 = noise1.density[20] * 1e9
let out_nv_10k = noise1.density[60] * 1e9
let out_nv_1m = noise1.density[100] * 1e9
let out_uv_rms = onoise_total * 1e6
let rf_kohm = ac1.rf_ohm / 1e3
print out_nv_100 out_nv_10k out_nv_1m out_uv_rms rf_kohm
if const.range_high > 0.5
  let rf_ratio = out_nv_10k * 1e-9 / sqrt(4 * 1.380649e-23 * op1.temp_k * ac1.rf_ohm)
  print rf_ratio
end
.endc
.end
