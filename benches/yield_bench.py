"""Offset at every trim code of many drawn copies of the sadmpd_amp model.

records/yield.py writes the draws of one process corner to build/records/yield_draws/draws_CORNER.json:
the model fitted at 27 C on that corner, and for each seed its offset and DAC bit weights.
Each copy runs as a follower at zero photocurrent, and out - ref of every copy at every code goes to codes.dat in the run folder (code, then a
column a copy). It runs under signoff sim, so the kit's models come at the run's corner.
"""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.model_bench import SimulationError, run_deck, signoff_env  # noqa: E402

DRAWS = ROOT / "build/records/yield_draws"
CODES = range(-31, 32)
# a deck of all 500 copies ran past ten minutes where 40 took 3 s
CHUNK = 50

DECK = """* sadmpd_amp copies, one per seed, each in its own loop, at every trim code
.include "{header}"
.include "{netlist}"
{models}
vavdd  avdd  0 {{vdd}}
vref   refs  0 1.2
rref   refs  ref 10k
{pins}
{copies}
* Started from zero, Newton swings each copy between its rails, so every copy starts at
* the reference.
{nodesets}
.option klu reltol=1e-6
.control
{steps}
.endc
.end
"""
# Each copy follows with out on its own inverting input. At zero photocurrent the
# feedback network only ties out to inn, and the fitted offset is the channel's code-0
# reading, which already holds whatever the network adds at DC.
COPY = "namp{k} avdd 0 ref out{k} out{k} t5 t4 t3 t2 t1 t0 amp{k}"
READING = re.compile(r"^v\(out(\d+)\)-v\(ref\)\s*=\s*(\S+)$")


def code_step(code, count):
    """Trim pins at 1.2 V logic levels for one code, an operating point, and the readings."""
    magnitude = abs(code)
    lines = [f"alter vt5 dc={1.2 if code < 0 else 0}"]
    lines += [f"alter vt{bit} dc={1.2 * ((magnitude >> bit) & 1)}" for bit in range(5)]
    lines += ["op", f"echo code = {code}", "print " + " ".join(f"v(out{k})-v(ref)" for k in range(count))]
    return "\n".join(lines)


def read_codes(log, count):
    """{code: [out - ref of each copy]} from the printed operating points."""
    table, code = {}, None
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("code = "):
            code = int(line.split("=")[1])
            table[code] = [math.nan] * count
            continue
        match = READING.match(line)
        if match and code is not None:
            table[code][int(match.group(1))] = float(match.group(2))
    if sorted(table) != list(CODES):
        raise SimulationError(f"the log holds {len(table)} codes, not 63")
    if not all(math.isfinite(value) for values in table.values() for value in values):
        raise SimulationError("a reading is missing or not finite")
    return table


def run_chunk(env, nominal, seeds, index):
    """One deck of up to CHUNK copies; out - ref of each at every code, a row a code."""
    models, copies = [], []
    for k, seed in enumerate(seeds):
        # The first stage's wind-up limit matters only in a transient. At DC its tanh,
        # saturated on an early Newton step, left gmin and source stepping unable to
        # converge, so the copies run with it out of the way.
        values = dict(nominal, **seed["model"], vsat=1e6)
        if not all(math.isfinite(value) for value in values.values()):
            raise SimulationError(f"seed {seed['seed']}: a parameter is not finite")
        models.append(f".model amp{k} sadmpd_amp " + " ".join(f"{name}={value:.9g}" for name, value in values.items()))
        copies.append(COPY.format(k=k))
    pins = "\n".join(f"vt{pin}   t{pin}   0 0" for pin in range(6))
    nodesets = "\n".join(f".nodeset v(out{k})=1.2" for k in range(len(seeds)))
    steps = "\n".join(code_step(code, len(seeds)) for code in CODES)
    # Some codes' operating points converge only by ngspice's transient fallback (design
    # notes, the model's cold operating point). records/yield.py holds every reading to
    # the copy's own equation within 1 uV, so such a point is kept.
    log = run_deck(env["folder"], f"yield_{index}", DECK.format(
        models="\n".join(models), pins=pins, copies="\n".join(copies), nodesets=nodesets, steps=steps, **env),
        tolerate=r"(?i)transient op (started|finished)")
    table = read_codes(log, len(seeds))
    return np.array([table[code] for code in CODES])


def main():
    try:
        env = signoff_env()
        path = DRAWS / f"draws_{os.environ['SIGNOFF_CORNER']}.json"
        try:
            draws = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise SimulationError(f"{path}: {error}") from None
        nominal, seeds = draws["model"], draws["seeds"]
        if not seeds:
            raise SimulationError(f"{path} holds no seeds")
        columns = [run_chunk(env, nominal, seeds[first:first + CHUNK], first // CHUNK)
                   for first in range(0, len(seeds), CHUNK)]
        data = np.hstack([np.array(list(CODES), dtype=float)[:, None]] + columns)
        np.savetxt(Path(env["folder"]) / "codes.dat", data, fmt="%.10e")
    except (SimulationError, KeyError) as error:
        print(f"yield bench failed: {error}", file=sys.stderr)
        return 1
    print(f"copies = {len(seeds)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
