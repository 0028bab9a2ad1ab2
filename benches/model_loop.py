"""Loop gain of the fitted sadmpd_amp model: its phase margin and unity-gain frequency.

The amplifier is fitted to the transistors at the run's corner and photocurrent, as in
the model bench, and its model then runs alone in the channel's place with the kit's
feedback block and the fixture's loads. The loop is broken between the amplifier's
output oa and the block's force input by Tian's probe, as the stb bench breaks the
transistors' loop. AC only, at one photocurrent.
"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.model_bench import (SimulationError, model_fixture, model_parameters, print_figures, range_levels, read_columns,  # noqa: E402
                                 run_deck, signoff_env, transistor_fit)
from model.fit import FitError, crossover  # noqa: E402

MODEL_LOOP = """* sadmpd_amp model loop gain, Tian's probe between oa and the feedback block's force input
.include "{header}"
.include "{netlist}"
.model amp sadmpd_amp {parameters}
{fixture}

namp   avdd 0 ref pd oa 0 0 0 0 0 0 amp
vprobe oa   fbo dc 0 ac 1
iprobe 0    fbo dc 0 ac 0
{range}
xfb    avdd 0 fbo out pd gain_h gain_hb ref 0 clamp sadmpd_fb

.control
save oa fbo pd ref vprobe#branch
ac dec 50 1k 1g
wrdata {folder}/model_loop_v.dat v(oa) v(fbo) v(ref) v(pd)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1k 1g
wrdata {folder}/model_loop_i.dat i(vprobe)
.endc
.end
"""


def unity_crossing(freq, transfer):
    """Frequency at which |transfer| first falls through 1, and the phase there in degrees."""
    fc = crossover(freq, transfer)
    phase = np.unwrap(np.angle(transfer))
    return fc, math.degrees(float(np.interp(math.log(fc), np.log(freq), phase)))


def main():
    try:
        env = signoff_env()
        fit = transistor_fit(env)
        parameters = model_parameters(fit)
        text = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
        run_deck(env["folder"], "model_loop", MODEL_LOOP.format(parameters=text, fixture=model_fixture(env, parameters.get("vos", 0.0)),
                                                            range=range_levels(env["gain"]), **env))
        folder = Path(env["folder"])
        freq, (oa, fbo, ref, pd) = read_columns(folder / "model_loop_v.dat", 4)
        freq_i, (probe,) = read_columns(folder / "model_loop_i.dat", 1)
        if len(freq_i) != len(freq) or not np.allclose(freq_i, freq, rtol=1e-9):
            raise SimulationError("the two injections ran at different frequencies")
        # Middlebrook's combination of voltage and current injection
        tv = -oa / fbo
        ti = -probe / (probe + 1)
        loop = (tv * ti - 1) / (tv + ti + 2)
        loop_fc, loop_phase = unity_crossing(freq, loop)
        # the amplifier alone, in its loads: oa over ref - pd in the voltage injection
        ugf, _ = unity_crossing(freq, oa / (ref - pd))
    except (SimulationError, FitError) as error:
        print(f"model loop bench failed: {error}", file=sys.stderr)
        return 1
    figures = {"pm_deg": 180 + loop_phase, "crossover_mhz": loop_fc / 1e6, "ugf_mhz": ugf / 1e6,
               "gbw_mhz": fit["amplifier"].gbw / 1e6, "fp2_mhz": fit["amplifier"].fp2 / 1e6,
               "tz_ns": fit["amplifier"].tz * 1e9}
    return print_figures("model loop bench", figures)


if __name__ == "__main__":
    sys.exit(main())
