# sadmpd

sadmpd is a hard macro for SG13G2 optical-link transceivers: a monitor-photodiode
transimpedance channel. The photodiode current enters a two-stage amplifier whose
feedback network is a 20 kOhm rppd resistor with a cap_cmim capacitor across it,
so out sits at the 1.2 V reference with no light and rises by 20 kOhm per ampere,
to 2.2 V at 50 uA. A 6-bit sign-magnitude current DAC cancels the amplifier's
offset after a production trim, to 250 uV or less, and the trim procedure that the
production tester runs is part of the deliverable (trim/). Every device is sg13_hv
MOS or a kit passive on a 3.0 to 3.6 V supply. The trim and enable pins are 1.2 V
logic.

```
 ibias ─►[bias]──vbp,vbpc,vbnc,vbn─────────────┬──────────────┬───────────┐
             ▲ en_h                            ▼              ▼           ▼
 en,trim[5:0]─►[lvl]──en_h, sgn_h, mag_h[4:0]─►[trim]──iup,idn─►[ota]──o1──►[out]──┬─► out ─► ADC 2 pF
 (dvdd logic)   (dvdd-valid gates en_h)                      inn ▲   ▲ inp              │
 ref ─(source impedance)─────────────────────────────────────────┘   │                  │
 pd ─(photodiode: current source, 10 pF, cathode on pd)──────────────┴───────[fb]───────┘
```

## Results

Every figure below comes from the schematic (the transistor netlists in cells/
with estimated wire loads), from the CI run `signoff run signoff/sadmpd.toml`
(its report is build/signoff/sadmpd/report.json, and each run's log lies beside
it). None comes from an extracted layout or from a model yet. Worst means worst
over the five corners and, where a row has them, both photocurrents (0.5 and
50 uA). Mismatch rows use fixed seeds.

| Row | Limit | Result (schematic) | Bench |
|---|---|---|---|
| Transimpedance at tt | 19.8 to 20.2 kOhm | 20.007 kOhm | dc |
| Transimpedance, every corner | 17.5 to 22.5 kOhm | 17.85 (ff_cold) to 22.34 kOhm (ss_hot) | dc |
| Transfer INL, 0.5 to 50 uA | 0.05% | 0.00009% worst | dc |
| Closed-loop bandwidth | 1 MHz, extracted | 1.49 MHz worst (ss_hot) | ac |
| Phase margin | 55 deg, extracted | 63.7 deg worst (ff_hot) | stb |
| Untrimmed offset sigma, 40 seeds a corner | 2.5 mV | 1.40 (ss_cold) to 1.63 mV (ff_hot) | offset |
| Measured over predicted sigma | 0.769 to 1.429 | 1.05 to 1.07 | offset |
| Trim range each way | 10 mV | 11.19 mV worst (ff_cold), 13.5 mV at tt | range |
| Offset after trim at 27 C, 20 seeds on tt, ss, ff | 250 uV | 208.6 uV worst (tt) | trim |
| Supply current at zero photocurrent, tt | 250 uA | 187.7 uA | idle |
| Start-up to 2 mV of final | 20 us | 2.62 us worst (ss_hot) | startup |
| Offset drift after a 27 C trim, 20 seeds (stretch) | 1 mV | 0.67 mV worst | drift |
| Settling of a 5 to 50 uA step to 0.1% (stretch) | 2 us | 0.81 us worst (ss_hot) | settle |

The project holds three rows of its own. The start-up must end at the transfer's
own value (out - ref within 87.5 to 112.5 mV at 5 uA, measured 89.2 to 111.7 mV),
so that a channel that never starts cannot pass the start-up row. In power-down
(en low with 50 uA of photocurrent) the channel draws 0.059 uA at most, and with
dvdd absent or lost 0.060 uA at most, against 1 uA each.

The trim step referred to the input is 435 uV at tt (range bench, the mean of
the 62 steps). Rows and parts that are not done yet are listed with their reasons
in signoff/pending, which CI prints, so the run ends SIGNOFF OPEN.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| avdd, avss | supply | 3.0 to 3.6 V | analog supply and ground |
| dvdd | supply | 1.08 to 1.32 V | logic supply of the pin receivers |
| ibias | in | 10 uA | bias current into the pin, which sits about 2.1 V above avss (schematic operating point at tt) |
| ref | in | 1.2 V | reference, from a source of up to 10 kOhm |
| pd | in | about 1.2 V | photodiode cathode, 0 to 50 uA out of the pin |
| out | out | 1.2 to 2.2 V | ref + 20 kOhm x Iph, drives a 2 pF ADC input |
| en | in | dvdd logic | high runs the channel, low powers it down with out at avss |
| trim[5:0] | in | dvdd logic | trim5 is the sign (0 raises out), trim[4:0] the magnitude |

The subcircuit is `sadmpd avdd avss dvdd ibias ref pd out en trim5 trim4 trim3
trim2 trim1 trim0` in cells/sadmpd.spice. The channel is off, drawing leakage
only, whenever en is low or dvdd is absent, in either supply order.

## Blocks

| Block | File | Function |
|---|---|---|
| sadmpd_ota | cells/sadmpd_ota.spice | symmetric cascode OTA, PMOS input pair, 30 uA tail, trim inputs on the NMOS mirror inputs |
| sadmpd_out | cells/sadmpd_out.spice | class-A PMOS common-source stage, Miller cap_cmim with an rppd nulling resistor, power-down clamps |
| sadmpd_bias | cells/sadmpd_bias.spice | cascode bias generator fed by ibias, gated by en_h |
| sadmpd_fb | cells/sadmpd_fb.spice | 20.0 kOhm rppd with 4.9 pF cap_cmim across it |
| sadmpd_trim | cells/sadmpd_trim.spice | 6-bit sign-magnitude current DAC, about 0.44 mV a step at the input |
| sadmpd_lvl | cells/sadmpd_lvl.spice | 1.2 V to avdd level shifters and the dvdd-valid detector |

The OTA is sized by the gm/ID method of "Design Method for an Ultra Low Power, Low
Offset, Symmetric OTA" (Pérez-Nicoli, Veirano, Rossi-Aicardi and Aguirre, section
II). sizing/tables.py sweeps the kit's sg13_hv models into gm/ID tables, and
sizing/size.py splits the Pelgrom offset among the input pair and the two mirrors,
keeps each mirror's pole at least seven times above unity gain, and predicts the
untrimmed sigma of the netlist as written. Because the kit's mismatch constants
are per device, each mirror uses the copy error (1 + 1/K)(g^2 A_VT^2 + A_beta^2) /
(W L) in place of the paper's equation 6. `make size` prints the split, the pole
multiples and the prediction at each corner.

## Production trim

`trim.trim(read)` takes a function that applies a signed code from -31 to +31 at
zero photocurrent and returns out - ref in volts. It reads code 0, searches the
five magnitude bits from the top on the sign of each reading, then reads the code
on the other side of zero and keeps the nearer one. A missing, non-numeric or
non-finite reading raises `TrimError` and the part gets no code. An offset beyond
the range, or a best residual above 250 uV, comes back with `passed` false and the
reason.

```python
from trim import trim

result = trim(lambda code: tester.apply_code_and_read(code))
if result.passed:
    tester.store_code(result.code)
```

The trim and drift benches run this procedure against the transistors: one power-up
a seed, with the code pins stepped inside the run (benches/tester.py).

## Running it

The project needs these tools, which it does not install:

- `signoff`, the sign-off command. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
  the pending list.
- ngspice 45 with its shared library (libngspice), and the IHP SG13G2 kit under
  `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 and make. The Python packages (numpy, scipy, pytest) are installed by
  the make targets.

Two commands do everything on a fresh machine:

```
make signoff    # set-up, gm/ID tables and sizing, then the sign-off run of the channel
make test       # set-up, then the tests
```

`bash .ci/run` is the CI job: it installs what it needs, runs the tests, builds,
runs `signoff run` on every configuration in signoff/, prints signoff/pending and
records each bench's time (`make ci-time`). While designing, one bench at one
corner runs with `signoff sim signoff/sadmpd.toml BENCH --corner tt`.
`make margins` prints each device's smallest VDS - VDSAT over the corners on the
schematic.

## Documents

- doc/design_review.rst: the faults found in the plan, their fixes and the runs
  that cover them.
- doc/design_notes.rst: each design failure met on the way, with its cause and fix.
