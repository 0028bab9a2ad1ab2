* sadmpd dc: transfer over the range's photocurrent, 0.5 to 50 uA or 0.05 to 5 uA
* sadmpd_core alone, driven from the pins as the trim register passes them after reset (sel = 0)
.include ../cells/sadmpd_core.spice
.include channel.inc
.csparam high = {gain}

.control
if high > 0.5
  dc iph 0.05u 5u 0.05u
else
  dc iph 0.5u 50u 0.5u
end
let x = "i-sweep"
let y = v(out)
let last = length(y) - 1

* least-squares slope
let dx = x - mean(x)
let dy = y - mean(y)
let gain_kohm = mean(dx * dy) / mean(dx * dx) / 1000

* distance from the end-point line, in % of the span
let line = y[0] + (y[last] - y[0]) * (x - x[0]) / (x[last] - x[0])
let inl_pct = 100 * vecmax(abs(y - line)) / (y[last] - y[0])

print gain_kohm inl_pct

* force switch: its drop carries the whole feedback current, while the sense switch
* carries none at DC, so oa - out over the top photocurrent is its resistance
let ron_ohm = (v(oa)[last] - y[last]) / x[last]
print ron_ohm
* the transfer and its distance from the end-point line, for the datasheet's plot
let inl_v = y - line
wrdata dc_transfer.dat y inl_v
.endc
.end
