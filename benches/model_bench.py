"""Fit of the sadmpd_amp model to the transistors at one corner and photocurrent, and its bandwidth."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.fit import FitError, bandwidth, crossover, fit_amplifier, fit_dac, input_capacitance  # noqa: E402

BAD_LOG = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|transient op started|"
                     r"singular matrix|is not a valid .* line|undefined parameter|unable to open|no such vector|"
                     r"unknown (model|subckt|device)|could not find")
TRIM_C = 27
# the code table runs at zero photocurrent, so one of the 27 C runs makes it: the 0.5 uA one
TABLE_IPH = 5e-7
# the fixture's photodiode on pd
PHOTODIODE_F = 10e-12
# top-level wire loads that the model's decks place, as estimated in cells/sadmpd_core.spice
WIRE_NETS = ("pd", "ref", "out", "oa")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
# the fit runs from a third to three times the loop's crossover
BAND = 3.0
# the channel's reference, where the model's output sits at zero input
REF_V = 1.2
# the model's output is near ideal, because the fitted gain already holds the output stage's loading
ROUT_OHM = 1.0

# The OTA's pin on pd is moved behind a 0 V source, whose current gives the input admittance.
PROBE_FROM = "xota  avdd avss pd ref"
PROBE_TO = "xota  avdd avss pdo ref"

CHANNEL_AC = """* sadmpd channel AC for the model fit
* sadmpd_core alone, driven from the pins as the trim register passes them after reset (sel = 0)
.include "{header}"
.include "{netlist}"
{top}
.include "{root}/benches/channel.inc"
.param iph={iph} code=0 en_v=1 gain={gain}
* as in the ac bench, KLU and no first full Newton step (design notes, ac and stb operating points)
.option klu noopiter

* small-signal photocurrent, and the feedback block alone in the run's range for the
* impedance from its force input to pd, both held at the reference's 1.2 V. The copy's
* clamp gate sits on its own pd: on the channel's ref it put the operating point into
* the transient fallback at tt and ff_cold (design notes, the input clamp).
iac    pd    0  dc 0 ac 1
{range}
xfbt   avdd  0  ft fts fpd gain_h gain_hb fpd 0 fclamp sadmpd_fb
vfpd   fpd   0  1.2
vft    ft    fpd dc 0 ac 1

.control
save oa out pd ref v.xdut.vpdo#branch vft#branch
ac dec 20 0.01 1g
wrdata {folder}/channel_ac.dat v(oa) v(out) v(pd) v(ref) i(v.xdut.vpdo) i(vft)
.endc
.end
"""

# The static deck drives the level shifter's outputs at avdd levels from one code source
# in place of sadmpd_lvl, so that a DC sweep steps the code: with the latches in, every
# code was a fresh operating point through gmin stepping, 4 s each (design notes, the
# model bench's code table).
CHANNEL_STATIC = """* sadmpd channel offset at every code, and output limits
* sadmpd_core alone as after the register's reset (sel = 0), sadmpd_lvl's outputs from one code source
.include "{header}"
.include "{netlist}"
{top}
.include "{root}/benches/biasfix.inc"
.nodeset v(pd)=1.2 v(out)=1.2 v(ref)=1.2 v(xdut.vbp)={{vdd-1}} v(xdut.o1)={{vdd-1}}
vavdd  avdd  0 {{vdd}}
vdvdd  dvdd  0 {{vddd}}
vref   refs  0 1.2
rref   refs  ref 10k
iph    pd    0 0
cpd    pd    0 10p
cadc   out   0 2p
vcode  code  0 0
xdut avdd 0 dvdd ibias ref pd out 0 0 0 0 0 0 0 0 oa oa code sadmpd_core
* Each sweep point starts from the one before, and at the configuration's reltol of 1e-4
* Newton stopped up to 65 uV short at 1.2 V; at 1e-6 code 0 agrees with a fresh
* operating point (7.8 against 7.9 uV at tt) (design notes, the model bench's code table).
.option klu noopiter reltol=1e-6

.control
save out ref
dc vcode -31 31 1
wrdata {folder}/channel_codes.dat v(out)-v(ref)
* output limits: photocurrent past the range in each direction, code 0
alter vcode dc=0
dc iph -70u -50u 1u
wrdata {folder}/channel_low.dat v(out)
dc iph 100u 200u 5u
wrdata {folder}/channel_high.dat v(out)
.endc
.end
"""
# The code's magnitude, and its bits as avdd levels. cm can land a hair below the whole
# number, so each bit is read a quarter code up.
CODE_DRIVE = """* static drive of the level shifter's outputs from the code source
bcm   cm      avss v=floor(abs(v(code, avss)) + 0.5)
bsgn  sgn_h   avss v=v(avdd, avss) * (v(code, avss) < -0.5 ? 1 : 0)
bsgnb sgn_hb  avss v=v(avdd, avss) * (v(code, avss) < -0.5 ? 0 : 1)
ben   en_h    avss v=v(avdd, avss)
benb  en_hb   avss v=0
bgain  gain_h  avss v=0
bgainb gain_hb avss v=v(avdd, avss)
"""
CODE_BIT = ("bm{bit}  mag{bit}_h  avss v=v(avdd, avss) * {level}\n"
            "bm{bit}b mag{bit}_hb avss v=v(avdd, avss) * (1 - {level})\n")

# the channel's fixture around the model, and the top level's wire loads
# Started from zero, the model's output can land in a flat region of its clamp (design
# notes, the model's cold operating point), so the loop starts at the reference. pd starts
# where the fitted offset puts the amplifier's input at zero: a0 times an input of vos alone
# already drove the first stage into the clamp on one fit (design notes, the model's
# operating point on the schematic's fit).
MODEL_FIXTURE = """.nodeset v(pd)={pd_start:.9g} v(oa)=1.2 v(out)=1.2
vavdd  avdd  0 {{vdd}}
vref   refs  0 1.2
rref   refs  ref 10k
iph    pd    0 {iph}
cpd    pd    0 10p
cadc   out   0 2p
{wires}"""

MODEL_AC = """* sadmpd_amp model in the channel's place, with the kit's feedback network
.include "{header}"
.include "{netlist}"
.model amp sadmpd_amp {parameters}
{fixture}
iac    pd    0 dc 0 ac 1

namp   avdd 0 ref pd oa 0 0 0 0 0 0 amp
{range}
xfb    avdd 0 oa out pd gain_h gain_hb ref 0 clamp sadmpd_fb

.control
save out
ac dec 20 0.01 1g
wrdata {folder}/model_ac.dat v(out)
.endc
.end
"""


class SimulationError(RuntimeError):
    pass


def run_deck(folder, name, text, tolerate=None):
    """Run a deck in batch mode and return its log, failing on any error line but those
    that the tolerate pattern matches."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=600)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past 600 s") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if BAD_LOG.search(line) and not (tolerate and re.search(tolerate, line))]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: exit {done.returncode}, {bad[0].strip() if bad else 'no error line'}")
    return log


def read_columns(path, vectors):
    """Frequency and complex vectors from wrdata's columns (frequency, real, imaginary per vector)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[1] != 3 * vectors or len(data) < 10:
        raise SimulationError(f"{path}: {data.shape[1]} columns and {len(data)} rows for {vectors} vectors")
    return data[:, 0], [data[:, 1 + 3 * k] + 1j * data[:, 2 + 3 * k] for k in range(vectors)]


def core_text():
    """The sadmpd_core subcircuit of cells/sadmpd_core.spice, from its .subckt line to its .ends."""
    top = (ROOT / "cells/sadmpd_core.spice").read_text()
    start, end = top.find(".subckt sadmpd_core "), top.find(".ends sadmpd_core")
    if start < 0 or end < start:
        raise SimulationError("cells/sadmpd_core.spice holds no sadmpd_core subcircuit")
    return top[start:end + len(".ends sadmpd_core")] + "\n"


def probed_top():
    core = core_text()
    if core.count(PROBE_FROM) != 1:
        raise SimulationError(f"sadmpd_core no longer holds '{PROBE_FROM}' once")
    core = core.replace(PROBE_FROM, PROBE_TO)
    return core.replace(".ends sadmpd_core", "* OTA input current\nvpdo  pd pdo 0\n.ends sadmpd_core")


def range_levels(gain):
    """Sources for the feedback block's range inputs at avdd levels, as sadmpd_lvl drives them."""
    high = 1 if gain > 0.5 else 0
    return f"vgainh  gain_h  0 {{vdd*{high}}}\nvgainhb gain_hb 0 {{vdd*{1 - high}}}"


def transistor_fit(env):
    """Closed-loop bandwidth of the transistors, and the amplifier fitted to their open-loop gain.

    The gain is oa over ref - pd, read in the running loop, so the output stage works
    into every load it has in use (the feedback block with its switches and pd's 10 pF, the
    ADC behind the sense switch, the wire loads and the DAC on iup and idn), and the
    feedback network's current through the output stage counts too.
    """
    folder = env["folder"]
    run_deck(folder, "channel_ac", CHANNEL_AC.format(top=probed_top(), range=range_levels(env["gain"]), **env))
    freq, (oa, out, pd, ref, ota_in, fb_source) = read_columns(Path(folder) / "channel_ac.dat", 6)
    gain = oa / (ref - pd)
    omega = 2j * np.pi * freq
    feedback = -1 / fb_source
    cin = input_capacitance(freq, ota_in / pd, (1e5, 1e7))
    pd_impedance = 1 / (omega * (PHOTODIODE_F + wire_loads()["pd"] + cin))
    loop = gain * pd_impedance / (pd_impedance + feedback)
    fc = crossover(freq, loop)
    fit = fit_amplifier(freq, gain, (fc / BAND, fc * BAND))
    return {"bw": bandwidth(freq, out), "fit": fit, "amplifier": fit.amplifier, "cin": cin, "fc": fc}


def static_top():
    """sadmpd_core with sadmpd_lvl taken out and its outputs driven from a code pin."""
    lines, kept, skipping = core_text().splitlines(), [], False
    for line in lines:
        if line.startswith("xlvl"):
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        kept.append(line)
    top = "\n".join(kept) + "\n"
    header = "+ oa force\n"
    if sum(line.startswith("xlvl") for line in lines) != 1 or top.count(header) != 1:
        raise SimulationError("sadmpd_core no longer holds one xlvl and one port line '+ oa force'")
    drive = CODE_DRIVE + "".join(
        CODE_BIT.format(bit=bit, level=f"(floor((v(cm, avss) + 0.25) / {2 ** bit}) - 2 * floor((v(cm, avss) + 0.25) / {2 ** (bit + 1)}))")
        for bit in range(5))
    return top.replace(header, "+ oa force code\n", 1).replace(".ends sadmpd_core", drive + ".ends sadmpd_core")


def transistor_static(env):
    """The DAC's code table on the transistors, with the output limits."""
    folder = Path(env["folder"])
    run_deck(folder, "channel_static", CHANNEL_STATIC.format(top=static_top(), **env))
    table = {}
    for code, offset in zip(*read_real(folder / "channel_codes.dat", 63)):
        if abs(code - round(code)) > 1e-6:
            raise SimulationError(f"channel_static: code {code} is not a whole number")
        table[int(round(code))] = offset
    low = read_real(folder / "channel_low.dat", 21)[1]
    high = read_real(folder / "channel_high.dat", 21)[1]
    return fit_dac(table), (float(np.max(high)), float(np.min(low)))


def read_real(path, rows):
    """Sweep values and one real vector from wrdata, with exactly rows rows."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape != (rows, 2) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: {data.shape} values where {rows} rows of 2 were due, or one is not finite")
    return data[:, 0], data[:, 1]


def model_parameters(fit, dac=None, limits=None, vdd=None):
    amplifier = fit["amplifier"]
    values = {"a0": amplifier.a0, "fp1": amplifier.fp1, "fp2": amplifier.fp2, "tz": amplifier.tz,
              "cin": fit["cin"], "rout": ROUT_OHM, "vo0": REF_V}
    if dac is not None:
        values["vos"] = dac.vos
        values.update({f"up{bit}": weight for bit, weight in enumerate(dac.up)})
        values.update({f"dn{bit}": weight for bit, weight in enumerate(dac.down)})
    if limits is not None:
        values["voh"] = vdd - limits[0]
        values["vol"] = limits[1]
    return values


def wire_loads():
    """The estimated wire capacitance on pd, ref and out, in farads, from cells/sadmpd_core.spice."""
    loads = {}
    for line in (ROOT / "cells/sadmpd_core.spice").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == f"cw_{words[1]}" and words[1] in WIRE_NETS and words[2] == "avss":
            value = words[3].lower()
            try:
                loads[words[1]] = float(value[:-1]) * SUFFIX[value[-1]] if value[-1] in SUFFIX else float(value)
            except ValueError:
                raise SimulationError(f"cells/sadmpd_core.spice: wire load '{line}' is not a capacitance") from None
    if sorted(loads) != sorted(WIRE_NETS):
        raise SimulationError(f"cells/sadmpd_core.spice holds wire loads on {sorted(loads)}, not on {list(WIRE_NETS)}")
    return loads


def model_fixture(env, vos):
    wires = "".join(f"cw_{net} {net} 0 {farads:.6g}\n" for net, farads in wire_loads().items())
    return MODEL_FIXTURE.format(iph=env["iph"], wires=wires, pd_start=1.2 + vos)


def model_bandwidth(env, parameters):
    text = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    run_deck(env["folder"], "model_ac", MODEL_AC.format(parameters=text, fixture=model_fixture(env, parameters.get("vos", 0.0)),
                                                        range=range_levels(env["gain"]), **env))
    freq, (out,) = read_columns(Path(env["folder"]) / "model_ac.dat", 1)
    return bandwidth(freq, out)


def signoff_env():
    try:
        env = {"folder": os.environ["SIGNOFF_DIR"], "header": os.environ["SIGNOFF_HEADER"],
               "netlist": os.environ["SIGNOFF_NETLIST"], "root": str(ROOT),
               "iph": float(os.environ["SIGNOFF_IPH"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
               "vdd": float(os.environ["SIGNOFF_VDD"]), "vddd": float(os.environ["SIGNOFF_VDDD"]),
               "gain": float(os.environ.get("SIGNOFF_GAIN", "0"))}
    except (KeyError, ValueError) as error:
        raise SimulationError(f"signoff's environment lacks {error}") from None
    if env["gain"] not in (0.0, 1.0):
        raise SimulationError(f"gain {env['gain']} is neither range")
    return env


def main():
    try:
        env = signoff_env()
        fit = transistor_fit(env)
        dac = limits = None
        if env["temp"] == TRIM_C and env["iph"] == TABLE_IPH:
            dac, limits = transistor_static(env)
        parameters = model_parameters(fit, dac, limits, env["vdd"])
        model_bw = model_bandwidth(env, parameters)
    except (SimulationError, FitError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    amplifier = fit["amplifier"]
    figures = {"bw_mhz": fit["bw"] / 1e6, "model_bw_mhz": model_bw / 1e6,
               "bw_err_pct": 100 * abs(model_bw - fit["bw"]) / fit["bw"],
               "a0_db": 20 * math.log10(amplifier.a0), "fp1_hz": amplifier.fp1, "gbw_mhz": amplifier.gbw / 1e6,
               "fp2_mhz": amplifier.fp2 / 1e6, "tz_ns": amplifier.tz * 1e9, "cin_pf": fit["cin"] * 1e12,
               "crossover_mhz": fit["fc"] / 1e6, "fit_phase_deg": fit["fit"].phase_deg, "fit_gain_pct": fit["fit"].gain_pct,
               "fit_band_phase_deg": fit["fit"].band_phase_deg, "fit_band_gain_pct": fit["fit"].band_gain_pct}
    if dac is not None:
        figures.update({"vos_uv": dac.vos * 1e6, "lsb_uv": dac.lsb * 1e6, "dac_fit_lsb": dac.worst_lsb,
                        "voh_v": parameters["voh"], "vol_v": parameters["vol"]})
        figures.update({f"up{bit}_uv": weight * 1e6 for bit, weight in enumerate(dac.up)})
        figures.update({f"dn{bit}_uv": weight * 1e6 for bit, weight in enumerate(dac.down)})
    return print_figures("model bench", figures)


def print_figures(bench, figures):
    """Print each figure as 'name = value'; exit code 1 when one is not finite."""
    if not all(math.isfinite(value) for value in figures.values()):
        print(f"{bench} failed: a figure is not finite: {figures}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
