Design notes
============

Each failure met while the channel was brought up is kept here with its cause and
the fix. Figures are from the schematic unless a note says otherwise.

Power-up transient stopped at avdd = 1.64 V
-------------------------------------------

The trim tester's power-up (avdd, dvdd and en ramped together over 5 us) stopped
with "timestep too small" at 2.49 us, reported on node ibias, once the OTA's
cascodes had been shortened to 0.5 um. Every node was still steady at that time
(the channel was held off by the dvdd-valid detector), and putting either pair
of cascodes back to 1 um let the run through. ngspice's local truncation error
control let the step grow past a point where the off devices' charge changes
fast, and then could not recover. The fix is a tighter truncation tolerance
(``trtol=1``) for every simulation of the project, which costs a few percent of
run time and removed the stop.
