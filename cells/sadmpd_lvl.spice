* sadmpd_lvl: dvdd to avdd level shifters and dvdd-valid detector

.subckt sadmpd_lvlbit avdd avss dvdd a ok y yb

* pin receiver on dvdd, minimum size
xin   ab   a    dvdd dvdd sg13_hv_pmos w=1u l=0.45u
xip   ab   a    avss avss sg13_hv_nmos w=1u l=0.45u

* Latch. The pull-downs see only dvdd on their gates (1.08 V at ss_cold), so they are wide
* and the loads long and narrow, to let a pull-down win against a fully on load.
xna   x    a    avss avss sg13_hv_nmos w=4u l=0.45u
xnb   xb   ab   avss avss sg13_hv_nmos w=4u l=0.45u
xpa   x    xb   avdd avdd sg13_hv_pmos w=0.5u l=2u
xpb   xb   x    avdd avdd sg13_hv_pmos w=0.5u l=2u

* y = a and ok, minimum gates, the output pair wider to drive the DAC and bias switches
xg1   g    xb   avdd avdd sg13_hv_pmos w=1u l=0.45u
xg2   g    ok   avdd avdd sg13_hv_pmos w=1u l=0.45u
xg3   g    xb   gm   avss sg13_hv_nmos w=1u l=0.45u
xg4   gm   ok   avss avss sg13_hv_nmos w=1u l=0.45u
xg5   y    g    avdd avdd sg13_hv_pmos w=2u l=0.45u
xg6   y    g    avss avss sg13_hv_nmos w=1u l=0.45u
xg7   yb   y    avdd avdd sg13_hv_pmos w=2u l=0.45u
xg8   yb   y    avss avss sg13_hv_nmos w=1u l=0.45u

* No estimated wire load on the latch nodes, since extraction of the drawn block supplies it.
.ends sadmpd_lvlbit

* The dvdd-valid detector holds ok low while dvdd is absent, whichever supply comes first.
* A latch is set through xset by dvdd and cleared through xclr, whose source is the dvdd pin
* and whose gate sits at avdd/3 (1.0 to 1.2 V). With dvdd up, xclr has no gate drive and the
* latch draws nothing. With dvdd at 0, xclr turns on and pulls okl down to it.
.subckt sadmpd_lvldet avdd avss dvdd ok

* avdd/3 from three equal diodes, each in its own well so they divide evenly. Long and
* narrow for 10 to 50 nA over the corners, which is still far above gmin.
xdv1  avss avss t1   t1   sg13_hv_pmos w=0.3u l=40u
xdv2  t1   t1   t2   t2   sg13_hv_pmos w=0.3u l=40u
xdv3  t2   t2   avdd avdd sg13_hv_pmos w=0.3u l=40u

* latch, wide set and clear against weak loads, so either wins from a 1 V gate
xset  okb  dvdd avss avss sg13_hv_nmos w=4u l=0.45u
xclr  okl  t1   dvdd avss sg13_hv_nmos w=4u l=0.45u
xpl   okl  okb  avdd avdd sg13_hv_pmos w=0.3u l=8u
xpb   okb  okl  avdd avdd sg13_hv_pmos w=0.3u l=4u

* The set latch alone trips at dvdd of 0.24 to 0.74 V, before the level-shifter latches
* resolve (0.29 to 0.75 V), and would let the channel run on a code that is still moving.
* A replica of a level-shifter bit with its input at 0 and its pull-down four times weaker
* (1u against 4u) resolves only after every real bit has, by the same contest of a dvdd
* gate against an avdd load, so it tracks them over process, temperature and supply
* order. It is held unresolved (rxb high) while the set latch is clear.
xrin  rab  avss dvdd dvdd sg13_hv_pmos w=1u l=0.45u
xrip  rab  avss avss avss sg13_hv_nmos w=1u l=0.45u
xrnb  rxb  rab  avss avss sg13_hv_nmos w=1u l=0.45u
xrpa  rx   rxb  avdd avdd sg13_hv_pmos w=0.5u l=2u
xrpb  rxb  rx   avdd avdd sg13_hv_pmos w=0.5u l=2u
* reset, minimum size: it only has to hold rx against the replica's weak side
xrrs  rx   okb  avss avss sg13_hv_nmos w=1u l=0.45u

* ok = not okb and not rxb. okb is the side that xset drives hard, which keeps ok high
* through the gmin steps of an operating point, where the weak okl side would sag.
* Two 2u PMOS in series still drive the seven gates and 20 fF of wire within nanoseconds.
xo1   on1  okb  avdd avdd sg13_hv_pmos w=2u l=0.45u
xo2   ok   rxb  on1  avdd sg13_hv_pmos w=2u l=0.45u
xo3   ok   okb  avss avss sg13_hv_nmos w=1u l=0.45u
xo4   ok   rxb  avss avss sg13_hv_nmos w=1u l=0.45u

* No estimated wire load on the latch nodes, since extraction of the drawn block supplies it.
.ends sadmpd_lvldet

.subckt sadmpd_lvl avdd avss dvdd en gain trim5 trim4 trim3 trim2 trim1 trim0 en_h en_hb gain_h gain_hb
+ sgn_h sgn_hb mag4_h mag3_h mag2_h mag1_h mag0_h mag4_hb mag3_hb mag2_hb mag1_hb mag0_hb

* ok and the latch nodes carried estimated wire loads until the block was drawn, and
* extraction now supplies their wiring. The loads were first added against power-ups that
* stopped while a latch snapped, whose cause was the detector releasing before the latches
* had resolved (design notes).
xdet  avdd avss dvdd ok sadmpd_lvldet
xen   avdd avss dvdd en    ok en_h   en_hb   sadmpd_lvlbit
xgain avdd avss dvdd gain  ok gain_h gain_hb sadmpd_lvlbit
xs5   avdd avss dvdd trim5 ok sgn_h  sgn_hb  sadmpd_lvlbit
xs4   avdd avss dvdd trim4 ok mag4_h mag4_hb sadmpd_lvlbit
xs3   avdd avss dvdd trim3 ok mag3_h mag3_hb sadmpd_lvlbit
xs2   avdd avss dvdd trim2 ok mag2_h mag2_hb sadmpd_lvlbit
xs1   avdd avss dvdd trim1 ok mag1_h mag1_hb sadmpd_lvlbit
xs0   avdd avss dvdd trim0 ok mag0_h mag0_hb sadmpd_lvlbit
.ends sadmpd_lvl
