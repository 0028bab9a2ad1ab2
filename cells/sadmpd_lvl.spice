* sadmpd_lvl: dvdd to avdd level shifters with dvdd-valid gating
.subckt sadmpd_lvlbit avdd avss dvdd a ok y yb
xin   ab   a    dvdd dvdd sg13_hv_pmos w=1u l=0.45u
xip   ab   a    avss avss sg13_hv_nmos w=1u l=0.45u
xna   x    a    avss avss sg13_hv_nmos w=4u l=0.45u
xnb   xb   ab   avss avss sg13_hv_nmos w=4u l=0.45u
xpa   x    xb   avdd avdd sg13_hv_pmos w=0.5u l=1u
xpb   xb   x    avdd avdd sg13_hv_pmos w=0.5u l=1u
* y = a and ok
xg1   g    xb   avdd avdd sg13_hv_pmos w=1u l=0.45u
xg2   g    ok   avdd avdd sg13_hv_pmos w=1u l=0.45u
xg3   g    xb   gm   avss sg13_hv_nmos w=1u l=0.45u
xg4   gm   ok   avss avss sg13_hv_nmos w=1u l=0.45u
xg5   y    g    avdd avdd sg13_hv_pmos w=2u l=0.45u
xg6   y    g    avss avss sg13_hv_nmos w=1u l=0.45u
xg7   yb   y    avdd avdd sg13_hv_pmos w=2u l=0.45u
xg8   yb   y    avss avss sg13_hv_nmos w=1u l=0.45u
.ends sadmpd_lvlbit

.subckt sadmpd_lvl avdd avss dvdd en trim5 trim4 trim3 trim2 trim1 trim0 en_h en_hb sgn_h sgn_hb mag4_h mag3_h mag2_h mag1_h mag0_h mag4_hb mag3_hb mag2_hb mag1_hb mag0_hb
* dvdd-valid detector
xd1   dk   dvdd avss avss sg13_hv_nmos w=2u l=0.45u
xd2   dk   avss avdd avdd sg13_hv_pmos w=0.3u l=10u
xd3   ok   dk   avdd avdd sg13_hv_pmos w=1u l=0.45u
xd4   ok   dk   avss avss sg13_hv_nmos w=1u l=0.45u
xen   avdd avss dvdd en    ok en_h   en_hb   sadmpd_lvlbit
xs5   avdd avss dvdd trim5 ok sgn_h  sgn_hb  sadmpd_lvlbit
xs4   avdd avss dvdd trim4 ok mag4_h mag4_hb sadmpd_lvlbit
xs3   avdd avss dvdd trim3 ok mag3_h mag3_hb sadmpd_lvlbit
xs2   avdd avss dvdd trim2 ok mag2_h mag2_hb sadmpd_lvlbit
xs1   avdd avss dvdd trim1 ok mag1_h mag1_hb sadmpd_lvlbit
xs0   avdd avss dvdd trim0 ok mag0_h mag0_hb sadmpd_lvlbit
.ends sadmpd_lvl
