* sadmpd dc: transfer from 0.5 to 50 uA
.include ../cells/sadmpd.spice
.include channel.inc
.dc iph 0.5u 50u 0.5u
.control
run
let vo = v(out)
print vo[0] vo[99]
.endc
.end
