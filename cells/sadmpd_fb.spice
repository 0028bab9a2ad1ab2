* sadmpd_fb: feedback networks of both ranges with their force and sense switches
.subckt sadmpd_fb avdd avss oa out pd gain_h gain_hb ref en_hb clamp

* Both resistors are strings of one rppd unit, 10.0 kOhm at tt with its heads, so that
* the heads scale with the body and the range ratio stays at 10 over process and
* temperature. Rf0 lands at 20.0 kOhm at tt, 22.3k at ss_hot and 17.8k at ff_cold.

* low range: Rf0, two units
xr0_1  f0    r0_1  avss rppd w=1u l=38.65u b=0
xr0_2  r0_1  pd    avss rppd w=1u l=38.65u b=0

* Cf0 4.9 pF, feedback zero near 1.6 MHz
xcf0   f0    pd    cap_cmim w=57u l=57u

* high range: Rf1, twenty units
xr1_1  f1    r1_1  avss rppd w=1u l=38.65u b=0
xr1_2  r1_1  r1_2  avss rppd w=1u l=38.65u b=0
xr1_3  r1_2  r1_3  avss rppd w=1u l=38.65u b=0
xr1_4  r1_3  r1_4  avss rppd w=1u l=38.65u b=0
xr1_5  r1_4  r1_5  avss rppd w=1u l=38.65u b=0
xr1_6  r1_5  r1_6  avss rppd w=1u l=38.65u b=0
xr1_7  r1_6  r1_7  avss rppd w=1u l=38.65u b=0
xr1_8  r1_7  r1_8  avss rppd w=1u l=38.65u b=0
xr1_9  r1_8  r1_9  avss rppd w=1u l=38.65u b=0
xr1_10 r1_9  r1_10 avss rppd w=1u l=38.65u b=0
xr1_11 r1_10 r1_11 avss rppd w=1u l=38.65u b=0
xr1_12 r1_11 r1_12 avss rppd w=1u l=38.65u b=0
xr1_13 r1_12 r1_13 avss rppd w=1u l=38.65u b=0
xr1_14 r1_13 r1_14 avss rppd w=1u l=38.65u b=0
xr1_15 r1_14 r1_15 avss rppd w=1u l=38.65u b=0
xr1_16 r1_15 r1_16 avss rppd w=1u l=38.65u b=0
xr1_17 r1_16 r1_17 avss rppd w=1u l=38.65u b=0
xr1_18 r1_17 r1_18 avss rppd w=1u l=38.65u b=0
xr1_19 r1_18 r1_19 avss rppd w=1u l=38.65u b=0
xr1_20 r1_19 pd    avss rppd w=1u l=38.65u b=0

* Cf1 1.5 pF, feedback zero near 530 kHz
xcf1   f1    pd    cap_cmim w=31.6u l=31.6u

* Force switches, oa to the selected network. The PMOS carries the top of the swing alone
* (out 2.2 V at avdd 3.0 V), so it is wide: 180 Ohm or less at every corner, against a
* 300 Ohm budget for a pole above 50 MHz. Its well sits on oa rather than avdd, which also
* removes its body effect. With the wells at avdd the idle switches leaked 0.19 nA into
* the idle network at ff_hot with out at 2.2 V, 37 uV at out in the high range; on oa and
* out they leak 0.08 nA. The network side is the drain, which has the fewer strips.
xfp0   f0    gain_h  oa  oa   sg13_hv_pmos w=60u l=0.45u ng=6
xfn0   f0    gain_hb oa  avss sg13_hv_nmos w=20u l=0.45u ng=2
xfp1   f1    gain_hb oa  oa   sg13_hv_pmos w=60u l=0.45u ng=6
xfn1   f1    gain_h  oa  avss sg13_hv_nmos w=20u l=0.45u ng=2

* Sense switches, the selected network's top node to out. They carry only the ADC's
* current, so about 1 kOhm will do (a pole near 80 MHz with the 2 pF input). Wells on out
* for the same reason as above.
xsp0   f0    gain_h  out out  sg13_hv_pmos w=10u l=0.45u
xsn0   f0    gain_hb out avss sg13_hv_nmos w=4u l=0.45u
xsp1   f1    gain_hb out out  sg13_hv_pmos w=10u l=0.45u
xsn1   f1    gain_h  out avss sg13_hv_nmos w=4u l=0.45u

* Input clamp. When the high range clips, the 35 to 40 uA that Rf1 cannot return leave pd
* through xmc, which is off while pd sits at ref. At ss_cold it still works in weak
* inversion with its source 0.4 V above the bulk, so it is wide: 60 um holds pd at 0.40 V
* there (0.35 V at 20 um) and at 0.46 to 0.60 V at the other corners. It puts 28 fF on pd
* and its drain leaks under 2 pA at ff_hot, half of it into pd.
xmc    clamp ref     pd  avss sg13_hv_nmos w=60u l=0.45u ng=6

* xmc's drain is fed only while en_hb is low. In power-down with light, pd falls below avss
* and xmc conducts, but it then draws nothing from avdd. At 4 um the PMOS drops 35 to 82 mV
* at 40 uA.
xmcp   clamp en_hb   avdd avdd sg13_hv_pmos w=4u l=0.45u
.ends sadmpd_fb
