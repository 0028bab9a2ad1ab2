* sadmpd serial: the trim register written, read back on sdo and followed by the channel
.include ../cells/sadmpd.spice
.param vddd=1.2 iph=0.5u
.include fixture.inc

* The photocurrent stays at 0.5 uA, 10 mV at out in the low range and 100 mV in the high
* range. The run:
*   0 to tr    rstb low, the operating point taken with every flip-flop cleared
*   to tz      pins at the high range and code 0 (sel = 0)
*   to tc      pins at the high range and code -21
*   to fa      pins at the low range and code 0
*   fa         frame A writes word 245 (sel, gain, sign, magnitude 21: the high range at
*              code -21); sdo reads 0, the word after rstb
*   fb         frame B of seven bits, which must be dropped; sdo reads the top seven bits
*              of word A, the word written before it
* out - ref after frame A must equal the pins' reading for the same range and code, and
* frame B must leave it there. A register that took frame B would hold word 138 (word A's
* last bit, a 1, then frame B's seven bits): sel, the low range and code +10, which moves
* out - ref by some 80 mV.
* Each frame's sclk edges cost some 1600 to 4700 time points on the register's 1740
* transistors, so the run has two frames (design notes, the serial bench's time).
.param tr=0.1u tz=0.3u tc=3.3u fa=5.8u fb=9.8u t_end=10.4u
.param code=-21 word_b=138
.func bit(word, k) {floor(word / 2**k) - 2 * floor(word / 2**(k + 1))}
.func code_bit(code, k) {k > 4.5 ? (code < 0 ? 1 : 0) : bit(abs(code), k)}
.param word_a={192 + 32 * code_bit(code, 5) + abs(code)}
.csparam t_zero={tz} t_code={tc} t_a={fa} t_b={fb} t_end={t_end}
.csparam code={code} word_a={word_a} i_pd={iph} v_logic={vddd}

vavdd  avdd  0 {vdd}
vdvdd  dvdd  0 {vddd}

* logic pins through 1 kOhm from {vddd} levels, 1 ns edges; en high
ven    ens   0 {vddd}
ren    ens   en 1k
vgain  gs    0 pwl(0 {vddd} {tc} {vddd} {tc+1n} 0)
rgain  gs    gain 1k
vt5    t5s   0 pwl(0 0 {tz} 0 {tz+1n} {vddd*code_bit(code, 5)} {tc} {vddd*code_bit(code, 5)} {tc+1n} 0)
rt5    t5s   trim5 1k
vt4    t4s   0 pwl(0 0 {tz} 0 {tz+1n} {vddd*code_bit(code, 4)} {tc} {vddd*code_bit(code, 4)} {tc+1n} 0)
rt4    t4s   trim4 1k
vt3    t3s   0 pwl(0 0 {tz} 0 {tz+1n} {vddd*code_bit(code, 3)} {tc} {vddd*code_bit(code, 3)} {tc+1n} 0)
rt3    t3s   trim3 1k
vt2    t2s   0 pwl(0 0 {tz} 0 {tz+1n} {vddd*code_bit(code, 2)} {tc} {vddd*code_bit(code, 2)} {tc+1n} 0)
rt2    t2s   trim2 1k
vt1    t1s   0 pwl(0 0 {tz} 0 {tz+1n} {vddd*code_bit(code, 1)} {tc} {vddd*code_bit(code, 1)} {tc+1n} 0)
rt1    t1s   trim1 1k
vt0    t0s   0 pwl(0 0 {tz} 0 {tz+1n} {vddd*code_bit(code, 0)} {tc} {vddd*code_bit(code, 0)} {tc+1n} 0)
rt0    t0s   trim0 1k

vrstb  rs    0 pwl(0 0 {tr} 0 {tr+1n} {vddd})
rrstb  rs    rstb 1k

* Frames at 20 MHz: csb falls at the frame's start, sclk rises 25 ns later and every
* 50 ns after, high for 25 ns. sdi changes with csb falling and at each sclk falling,
* 25 ns of setup and hold. csb rises 26 ns after the last sclk falling.
vcsb   css   0 pwl(0 {vddd} {fa} {vddd} {fa+1n} 0 {fa+426n} 0 {fa+427n} {vddd}
+                {fb} {vddd} {fb+1n} 0 {fb+376n} 0 {fb+377n} {vddd})
rcsb   css   csb 1k

* One source a frame in series, each idle outside its own frame. The edges are written out,
* because with pulse sources the run stopped on an sclk edge at one corner in three runs
* (design notes, the serial bench stopped on the register once the level shifters were drawn).
vska   sks   ska pwl(0 0 25n 0 26n {vddd} 50n {vddd} 51n 0 75n 0
+                76n {vddd} 100n {vddd} 101n 0 125n 0 126n {vddd} 150n {vddd}
+                151n 0 175n 0 176n {vddd} 200n {vddd} 201n 0 225n 0
+                226n {vddd} 250n {vddd} 251n 0 275n 0 276n {vddd} 300n {vddd}
+                301n 0 325n 0 326n {vddd} 350n {vddd} 351n 0 375n 0
+                376n {vddd} 400n {vddd} 401n 0) td={fa}
vskb   ska   0   pwl(0 0 25n 0 26n {vddd} 50n {vddd} 51n 0 75n 0
+                76n {vddd} 100n {vddd} 101n 0 125n 0 126n {vddd} 150n {vddd}
+                151n 0 175n 0 176n {vddd} 200n {vddd} 201n 0 225n 0
+                226n {vddd} 250n {vddd} 251n 0 275n 0 276n {vddd} 300n {vddd}
+                301n 0 325n 0 326n {vddd} 350n {vddd} 351n 0) td={fb}
rsclk  sks   sclk 1k

vsda   sds   sda pwl(0 0 1n {vddd*bit(word_a, 7)} 50n {vddd*bit(word_a, 7)} 51n {vddd*bit(word_a, 6)}
+                100n {vddd*bit(word_a, 6)} 101n {vddd*bit(word_a, 5)} 150n {vddd*bit(word_a, 5)}
+                151n {vddd*bit(word_a, 4)} 200n {vddd*bit(word_a, 4)} 201n {vddd*bit(word_a, 3)}
+                250n {vddd*bit(word_a, 3)} 251n {vddd*bit(word_a, 2)} 300n {vddd*bit(word_a, 2)}
+                301n {vddd*bit(word_a, 1)} 350n {vddd*bit(word_a, 1)} 351n {vddd*bit(word_a, 0)}
+                400n {vddd*bit(word_a, 0)} 401n 0) td={fa}
vsdb   sda   0   pwl(0 0 1n {vddd*bit(word_b, 6)} 50n {vddd*bit(word_b, 6)} 51n {vddd*bit(word_b, 5)}
+                100n {vddd*bit(word_b, 5)} 101n {vddd*bit(word_b, 4)} 150n {vddd*bit(word_b, 4)}
+                151n {vddd*bit(word_b, 3)} 200n {vddd*bit(word_b, 3)} 201n {vddd*bit(word_b, 2)}
+                250n {vddd*bit(word_b, 2)} 251n {vddd*bit(word_b, 1)} 300n {vddd*bit(word_b, 1)}
+                301n {vddd*bit(word_b, 0)} 350n {vddd*bit(word_b, 0)} 351n 0) td={fb}
rsdi   sds   sdi 1k

* the master's input on sdo, with its wire
csdo   sdo   0 1p

* start near the working point, as channel.inc does
.nodeset v(pd)=1.2 v(out)=1.2 v(ref)=1.2 v(xdut.xcore.vbp)={vdd-1} v(xdut.xcore.o1)={vdd-1}
xdut avdd 0 dvdd ibias ref pd out en gain trim5 trim4 trim3 trim2 trim1 trim0 rstb csb sclk sdi sdo sadmpd

* operating point as in the settle deck
.option klu noopiter

.control
save out ref csb sclk sdi sdo
tran 1n $&t_end 0 20n
let vo = v(out) - v(ref)

* out - ref over the last 100 ns of each phase
let zero_from = t_zero - 100n
let code_from = t_code - 100n
let low_from = t_a - 100n
let written_from = t_b - 100n
let end_from = t_end - 100n
meas tran pin_zero_v avg vo from=$&zero_from to=$&t_zero
meas tran pin_code_v avg vo from=$&code_from to=$&t_code
meas tran pin_low_v avg vo from=$&low_from to=$&t_a
meas tran written_v avg vo from=$&written_from to=$&t_b
meas tran short_v avg vo from=$&end_from to=$&t_end

let errors = 0

* The pins' code moves out by its own number of DAC steps. The step referred to the
* input is 362 to 532 uV over the corners (range bench), and the same in the high range,
* whose DC noise gain is 1 as well, so 325 to 585 uV holds at every corner and still
* catches a lost sign, bit 4 or bit 3.
let dac_step = (pin_code_v - pin_zero_v) / code
if dac_step < 325u or dac_step > 585u
  let errors = errors + 1
end

* After frame A out - ref must sit where the pins put it for the same range and code,
* within a quarter step: a wrong bit moves it by a step or more, a wrong range by some
* 80 mV. Frame B must leave it there.
if abs(written_v - pin_code_v) > dac_step / 4
  let errors = errors + 1
end
if abs(short_v - written_v) > dac_step / 4
  let errors = errors + 1
end

* Word A's range: out - ref less its code's part, over the photocurrent, within the
* high range's transimpedance limits
let rf_high_kohm = (written_v - code * dac_step) / i_pd / 1000
if rf_high_kohm < 175 or rf_high_kohm > 225
  let errors = errors + 1
end

* sdo, read 20 ns after the edge that launches each bit (csb falling for bit 7, then each
* sclk falling), as a master at the timing limits reads it at the next sclk rising, and
* 20 ns after csb rising, where it must be low again. Frame A must read 0, the word after
* rstb, and frame B the top seven bits of word A.
compose frame_start values $&t_a $&t_b
compose frame_bits values 8 7
compose frame_expect values 0 $&word_a
let sdo_read = vector(2)
let frame = 0
while frame < 2
  let start = frame_start[frame]
  let count = frame_bits[frame]
  let word = 0
  let position = 0
  while position < count + 1
    let sample_at = start + 20.5n + 50n * position
    if position eq count
      let sample_at = start + 26n + 50n * count + 20n
    end
    let earlier = time lt sample_at
    let index = mean(earlier) * length(earlier)
    let level = v(sdo)[index - 1] + (v(sdo)[index] - v(sdo)[index - 1]) * (sample_at - time[index - 1]) / (time[index] - time[index - 1])
    let sampled = level gt v_logic / 2
    let wanted = 0
    if position < count
      let wanted = floor(frame_expect[frame] / 2^(7 - position)) - 2 * floor(frame_expect[frame] / 2^(8 - position))
      let word = 2 * word + sampled
    end
    if sampled ne wanted
      let errors = errors + 1
    end
    let position = position + 1
  end
  let sdo_read[frame] = word
  let frame = frame + 1
end

let pin_zero_mv = 1000 * pin_zero_v
let pin_code_mv = 1000 * pin_code_v
let pin_low_mv = 1000 * pin_low_v
let written_mv = 1000 * written_v
let short_mv = 1000 * short_v
let step_uv = 1e6 * dac_step
let sdo_a = sdo_read[0]
let sdo_b = sdo_read[1]
print pin_zero_mv pin_code_mv pin_low_mv step_uv written_mv short_mv rf_high_kohm
print sdo_a sdo_b
print errors

* the pins and out - ref from 100 ns before frame A to the end, for a timing diagram
let from = time lt low_from
let first = mean(from) * length(from)
let last = length(time) - 1
let window = time[first,last]
let csb_v = v(csb)[first,last]
let sclk_v = v(sclk)[first,last]
let sdi_v = v(sdi)[first,last]
let sdo_v = v(sdo)[first,last]
let out_ref_v = vo[first,last]
setscale window
set wr_singlescale
set wr_vecnames
wrdata serial_frames.dat csb_v sclk_v sdi_v sdo_v out_ref_v
.endc
.end
