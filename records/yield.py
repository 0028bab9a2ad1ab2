"""Trim yield of 500 drawn parts on each process corner, on the model fitted at 27 C, into doc/records/.

For each of tt, ss_cold and ff_hot at 27 C (the trim's temperature) this reads, from the
folders of the last full sign-off run (build/signoff/sadmpd, as CI leaves them):
  - the model bench's parameters, fitted at 27 C and 0.5 uA on that corner;
  - the trim bench's untrimmed readings (code 0) of its 20 seeds, whose spread gives the
    untrimmed sigma.
From doc/records/dac_steps.csv (make dac-steps) it takes the spread of each DAC bit weight
over that record's 20 seeds on the corner. It then draws 500 parts with fixed seeds: each an
offset from the untrimmed sigma about the model's own offset, and bit weights from the step
spread about the model's weights. benches/yield_bench.py runs all 500 model copies at every
code under signoff sim, and each copy is trimmed with the production procedure in trim/.
The yield, the residual histogram and every failure are written whatever they are.
"""

import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model_bench import REF_V, ROUT_OHM  # noqa: E402
from model.fit import FitError, fit_dac  # noqa: E402
from records.dac_steps import code_column  # noqa: E402
from records.runs import ROOT, figures, log_text, signoff_sim, stop_message, title, write  # noqa: E402
from trim import LIMIT_V, TrimError, trim  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SEEDS = 500
FIRST_SEED = {"tt": 71000, "ss_cold": 72000, "ff_hot": 73000}
RUN = ROOT / "build/signoff/sadmpd/spec"
STEPS = ROOT / "doc/records/dac_steps.csv"
OUT = "build/records/yield"
SUMMARY = "doc/records/yield_summary.csv"
HISTOGRAM = "doc/records/yield_histogram.csv"
FAILURES = "doc/records/yield_failures.csv"
BIN_UV = 25
# the model copies against their equation (a0 of 1e5 or more leaves under 0.2 uV at 14 mV)
AGREE_V = 1e-6
EDGE_UV = 300
MODEL_NAMES = ["a0_db", "fp1_hz", "fp2_mhz", "tz_ns", "cin_pf", "vos_uv", "voh_v", "vol_v", "lsb_uv"] + \
    [f"{side}{bit}_uv" for side in ("up", "dn") for bit in range(5)]


class RecordError(RuntimeError):
    pass


def run_folders(bench, corner):
    """The 27 C run folders of a bench on a corner in the full run."""
    folder = RUN / bench
    if not folder.is_dir():
        raise RecordError(f"{folder} is missing: run make signoff first")
    pattern = re.compile(rf"^{re.escape(corner)}_(?:.*_)?temp_27(?:\.0)?(?:_sample_\d+)?$")
    found = sorted(path for path in folder.iterdir() if path.is_dir() and pattern.match(path.name))
    if not found:
        raise RecordError(f"no 27 C run of {bench} on {corner} in {folder}")
    return found


def fitted_model(corner):
    """The model's parameters, as the model bench printed them at 27 C and 0.5 uA."""
    folders = [path for path in run_folders("model", corner) if "iph_5e-07" in path.name]
    if len(folders) != 1:
        raise RecordError(f"{len(folders)} model runs at 27 C and 0.5 uA on {corner}")
    text = log_text(folders[0])
    found = figures(text)
    missing = [name for name in MODEL_NAMES if name not in found]
    if missing or stop_message(text):
        raise RecordError(f"{folders[0]}: {stop_message(text) or 'no ' + ', '.join(missing)}")
    if not all(math.isfinite(found[name]) for name in MODEL_NAMES):
        raise RecordError(f"{folders[0]}: a parameter is not finite")
    parameters = {"a0": 10 ** (found["a0_db"] / 20), "fp1": found["fp1_hz"], "fp2": found["fp2_mhz"] * 1e6,
                  "tz": found["tz_ns"] * 1e-9, "cin": found["cin_pf"] * 1e-12, "rout": ROUT_OHM, "vo0": REF_V,
                  "vos": found["vos_uv"] * 1e-6, "voh": found["voh_v"], "vol": found["vol_v"]}
    parameters.update({f"{side}{bit}": found[f"{side}{bit}_uv"] * 1e-6 for side in ("up", "dn") for bit in range(5)})
    return parameters, found["lsb_uv"], folders[0]


def untrimmed(corner):
    """The trim bench's code-0 readings at 27 C on a corner, in volts, one per seed."""
    readings = []
    for folder in run_folders("trim", corner):
        text = log_text(folder)
        found = figures(text)
        if "untrimmed_uv" not in found or not math.isfinite(found["untrimmed_uv"]):
            raise RecordError(f"{folder}: no untrimmed_uv ({stop_message(text) or 'not printed'})")
        readings.append(found["untrimmed_uv"] * 1e-6)
    if len(readings) < 10:
        raise RecordError(f"only {len(readings)} untrimmed readings at 27 C on {corner}")
    return np.array(readings)


def step_spread(corner):
    """Relative sigma of each bit weight, up and down, over the step record's seeds on a corner."""
    with STEPS.open() as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if row["corner"] == corner]
    weights = []
    for row in rows:
        table = {}
        for code in range(-31, 32):
            column = code_column(code)
            try:
                table[code] = float(row[column]) * 1e-6
            except (KeyError, ValueError):
                raise RecordError(f"{STEPS.name}: sample {row.get('sample')} on {corner} lacks {column}") from None
        try:
            dac = fit_dac(table)
        except FitError as error:
            raise RecordError(f"{STEPS.name}: sample {row['sample']} on {corner}: {error}") from None
        weights.append(list(dac.up) + list(dac.down))
    if len(weights) < 10:
        raise RecordError(f"{STEPS.name} holds {len(weights)} seeds on {corner}")
    weights = np.array(weights)
    spread = weights.std(axis=0, ddof=1) / weights.mean(axis=0)
    names = [f"up{bit}" for bit in range(5)] + [f"dn{bit}" for bit in range(5)]
    return dict(zip(names, spread)), len(weights)


def draw(corner, model, sigma, spread):
    """Offsets and bit weights of the corner's seeds."""
    seeds = []
    for index in range(SEEDS):
        seed = FIRST_SEED[corner] + index
        rng = np.random.default_rng(seed)
        drawn = {"vos": model["vos"] + sigma * rng.standard_normal()}
        for name in sorted(spread):
            drawn[name] = model[name] * (1 + spread[name] * rng.standard_normal())
        seeds.append({"seed": seed, "model": drawn})
    return seeds


def tables(corner, count):
    """out - ref of every copy at every code, from the yield bench's run on the corner."""
    folders = [path for path in (ROOT / OUT / "spec" / "yield_model").iterdir()
               if path.is_dir() and path.name.startswith(f"{corner}_")]
    if len(folders) != 1:
        raise RecordError(f"{len(folders)} yield runs on {corner}")
    path = folders[0] / "codes.dat"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    if data.shape != (63, 1 + count) or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: {data.shape} values for {count} copies")
    codes = np.rint(data[:, 0]).astype(int)
    if list(codes) != list(range(-31, 32)):
        raise RecordError(f"{path}: the codes run {codes[0]} to {codes[-1]}")
    return [dict(zip(codes.tolist(), data[:, 1 + k].tolist())) for k in range(count)]


def equation(model, drawn, code):
    """out - ref of a copy by the model's own equations, the loop's gain taken as infinite."""
    magnitude = abs(code)
    side = "up" if code >= 0 else "dn"
    shift = sum(drawn.get(f"{side}{bit}", model[f"{side}{bit}"]) * ((magnitude >> bit) & 1) for bit in range(5))
    return drawn["vos"] + (shift if code >= 0 else -shift)


def main():
    jobs = sys.argv[1] if len(sys.argv) > 1 else "3"
    summary, histogram, failures, sources = [], [], [], {}
    try:
        draws = {}
        for corner in CORNERS:
            model, lsb_uv, model_folder = fitted_model(corner)
            readings = untrimmed(corner)
            sigma = float(readings.std(ddof=1))
            spread, step_seeds = step_spread(corner)
            seeds = draw(corner, model, sigma, spread)
            path = ROOT / "build/records/yield_draws" / f"draws_{corner}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({"model": model, "seeds": seeds}))
            draws[corner] = (model, lsb_uv, readings, sigma, spread, step_seeds, seeds)
            sources[corner] = model_folder.relative_to(ROOT)

        arguments = ["records/yield.toml", "yield_model", "--corner", ",".join(CORNERS), "-j", jobs]
        command, code, lines = signoff_sim(arguments, OUT)
        if code != 0:
            raise RecordError(f"{' '.join(command)} exited {code}: {lines[-1] if lines else ''}")

        edges = np.arange(-EDGE_UV, EDGE_UV + BIN_UV, BIN_UV)
        for corner in CORNERS:
            model, lsb_uv, readings, sigma, spread, step_seeds, seeds = draws[corner]
            residuals, passed = [], 0
            copies = tables(corner, len(seeds))
            # a copy that the simulator left off its operating point would read off its equation
            worst = max(abs(table[code] - equation(model, seed["model"], code))
                        for seed, table in zip(seeds, copies) for code in table)
            if worst > AGREE_V:
                raise RecordError(f"{corner}: a copy reads {worst * 1e6:.2f} uV off its own equation")
            for seed, table in zip(seeds, copies):
                try:
                    result = trim(table.__getitem__)
                except TrimError as error:
                    failures.append([corner, seed["seed"], f"{table[0] * 1e6:.2f}", "", "", f"no code: {error}"])
                    continue
                residuals.append(result.residual_v * 1e6)
                if result.passed:
                    passed += 1
                else:
                    failures.append([corner, seed["seed"], f"{table[0] * 1e6:.2f}", result.code,
                                     f"{result.residual_v * 1e6:.2f}", result.reason])
            residuals = np.array(residuals)
            counts, _ = np.histogram(np.clip(residuals, -EDGE_UV + 1e-9, EDGE_UV - 1e-9), edges)
            histogram += [[corner, int(low), int(high), int(count)] for low, high, count in zip(edges[:-1], edges[1:], counts)]
            worst = int(np.argmax(np.abs(residuals)))
            summary.append([corner, len(seeds), len(readings), f"{sigma * 1e6:.2f}", f"{model['vos'] * 1e6:.2f}",
                            f"{lsb_uv:.1f}", f"{100 * max(spread.values()):.3f}", step_seeds, passed,
                            f"{100 * passed / len(seeds):.2f}", f"{residuals.std(ddof=1):.2f}",
                            f"{residuals[worst]:.2f}", seeds[worst]["seed"]])
            print(f"{corner}: yield {passed}/{len(seeds)} ({100 * passed / len(seeds):.2f}%), untrimmed sigma "
                  f"{sigma * 1e6:.1f} uV from {len(readings)} readings, LSB {lsb_uv:.1f} uV, largest bit-weight "
                  f"spread {100 * max(spread.values()):.2f}%, residual sigma {residuals.std(ddof=1):.1f} uV, "
                  f"worst {residuals[worst]:+.1f} uV (seed {seeds[worst]['seed']})")
    except RecordError as error:
        print(f"yield record failed: {error}", file=sys.stderr)
        return 1

    first_line = title("records/yield.py", ["make", "yield"], ",".join(CORNERS) + " at 27 C",
                       "signoff/sadmpd.toml") + (
        f"; model and untrimmed readings from the full sign-off run's folders ({', '.join(map(str, sources.values()))} "
        f"and the trim bench's), step spread from doc/records/dac_steps.csv, model copies by `{' '.join(command)}`, "
        f"trim limit {LIMIT_V * 1e6:.0f} uV")
    write(SUMMARY, first_line, ["corner", "seeds", "untrimmed_readings", "untrimmed_sigma_uv", "model_vos_uv", "lsb_uv",
                                "largest_bit_spread_pct", "step_record_seeds", "passed", "yield_pct",
                                "residual_sigma_uv", "worst_residual_uv", "worst_seed"], summary)
    write(HISTOGRAM, first_line, ["corner", "from_uv", "to_uv", "count"], histogram)
    write(FAILURES, first_line, ["corner", "seed", "untrimmed_uv", "code", "residual_uv", "reason"], failures)
    print(f"failures {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
