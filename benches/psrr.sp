* sadmpd psrr: rejection of avdd at out, at {gain} and {iph}
* sadmpd_core alone, driven from the pins as the trim register passes them after reset (sel = 0)
.include ../cells/sadmpd_core.spice
.include channel.inc

* the same operating point trouble as the ac deck, and no .noise here
.option klu noopiter

.control
save avdd out

* avdd keeps its dc of {vdd} and gets ac 1
alter vavdd acmag = 1
ac dec 50 10 100meg

let psrr_db = db(v(avdd) / v(out))
meas ac psrr_db_10k find psrr_db at = 10k
meas ac psrr_db_1m find psrr_db at = 1meg
meas ac psrr_db_2m find psrr_db at = 2meg
wrdata psrr_response.dat v(out)
.endc
.end
