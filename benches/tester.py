"""The channel on a simulated tester: one power-up, trim pins stepped inside the run.

ngspice runs as a shared library, so that the trim procedure can pick each code
from the readings before it. The pin drivers are external sources whose value
this module returns at every time point: each step is a 1 ns ramp behind 1 kOhm
and 1 pF of tester capacitance, and its two corners are simulator breakpoints.
"""

import ctypes
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# out is within 0.02 uV of its final value 1.5 us after the largest code step and 8 us
# after the supplies start (design notes, trim seeds of over a minute)
SETTLE_S = 2e-6
POWER_UP_S = 10e-6
BAD_LOG = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|transient op started|"
                     r"singular matrix|is not a valid .* line|undefined parameter|unable to open")

DECK = """* sadmpd on the trim tester
* sadmpd_core alone, driven from the pins as the trim register passes them after reset (sel = 0)
.include "{header}"
.include "{netlist}"
.include "{root}/cells/sadmpd_core.spice"
.param iph=0
.include "{root}/benches/fixture.inc"
xdut avdd 0 dvdd ibias ref pd out en gain trim5 trim4 trim3 trim2 trim1 trim0 oa oa sadmpd_core
* solver from the bench: KLU, or Sparse 1.3 for the drift bench's temperature sweeps
.option {solver}

* supplies and enable ramp once
vavdd  avdd  0 dc {{vdd}} pwl 0 0 {ramp} {{vdd}}
vdvdd  dvdd  0 dc {{vddd}} pwl 0 0 {ramp} {{vddd}}
ven    ens   0 dc {{vddd}} pwl 0 0 {ramp} {{vddd}}
ren    ens   en 1k
cen    en    0 1p
{pins}
.tran 20n 5m
.end
"""
PIN = "v{pin} {pin}s 0 dc 0 external\nr{pin} {pin}s {net} 1k\nc{pin} {net} 0 1p"
PINS = {"t5": "trim5", "t4": "trim4", "t3": "trim3", "t2": "trim2", "t1": "trim1", "t0": "trim0", "gain": "gain"}
EDGE_S = 1e-9
# After a range change out moves through the high range's slower loop (0.1% in about
# 2.2 us at worst, rangestep bench); 10 us leaves it well under a microvolt.
RANGE_SETTLE_S = 10e-6
# a step starts this long after the stop, so that its breakpoints lie ahead
LEAD_S = 10e-9
# The supplies ramp over RAMP_S, and the level-shifter latches snap somewhere on the ramp.
# On some seeds a 20 ns step stepped over a snap and Newton then failed at every smaller
# step (design notes, power-ups that stopped at the bias pin). Until a microsecond after
# the ramp the sync callback caps every step at RAMP_STEP_S. Breakpoints every RAMP_STEP_S
# kept the same ceiling with 3.5 times the time points, because ngspice restarts at first
# order with a tenth of the step after each breakpoint.
RAMP_S = 5e-6
RAMP_STEP_S = 5e-9
RAMP_END_S = RAMP_S + 1e-6


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p),
                ("length", ctypes.c_int)]


def code_levels(code, vddd):
    """Pin voltages of trim5..trim0 for a signed code."""
    if not -31 <= code <= 31 or code != int(code):
        raise ValueError(f"code {code} is outside -31..+31")
    magnitude = abs(int(code))
    bits = [1 if code < 0 else 0] + [(magnitude >> bit) & 1 for bit in range(4, -1, -1)]
    return dict(zip(range(5, -1, -1), (bit * vddd for bit in bits)))


def ramp(before, after, start, time, edge=EDGE_S):
    """Pin level at time for a straight edge from before to after starting at start."""
    share = min(1.0, max(0.0, (time - start) / edge))
    return before + share * (after - before)


class Tester:
    def __init__(self, folder, header, netlist, vddd, solver="klu"):
        self.folder, self.vddd, self.log = Path(folder), float(vddd), []
        self._lib = ctypes.CDLL("libngspice.so")
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        text = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        data = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
        init = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
        running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        source = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                                  ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        self._callbacks = [text(self._take), status(lambda *_: 0), leave(self._exit), data(lambda *_: 0),
                           init(lambda *_: 0), running(lambda *_: 0)]
        self._source = source(self._pin_voltage)
        sync = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                                ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
        self._sync = sync(self._step_limit)
        self._lib.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        self.code, self.gain = 0, 0
        self.before = self.after = self._levels()
        self.step_at, self.settled = 0.0, False
        if self._lib.ngSpice_Init(*self._callbacks, None) != 0:
            raise SimulationError("libngspice did not start")
        if self._lib.ngSpice_Init_Sync(self._source, None, self._sync, None, None) != 0:
            raise SimulationError("libngspice took no external sources")
        # the shared library reads no start-up file, so replay signoff's
        init = Path(os.environ.get("SPICE_USERINIT_DIR", ".")) / ".spiceinit"
        if not init.is_file():
            raise SimulationError(f"no ngspice start-up file at {init}")
        for line in init.read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self._command(line)
        pins = "\n".join(PIN.format(pin=pin, net=net) for pin, net in PINS.items())
        deck = self.folder / "tester.sp"
        deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, solver=solver, ramp=f"{RAMP_S:.9g}",
                                    pins=pins))
        self._command(f"source {deck}")
        self.time = 0.0

    def _take(self, message, _ident, _user):
        line = message.decode(errors="replace")
        line = re.sub(r"^std(out|err) ", "", line)
        self.log.append(line)
        return 0

    def _pin_voltage(self, value, time, name, _ident, _user):
        pin = name.decode().lower()
        start = float("-inf") if self.settled else self.step_at
        value[0] = ramp(self.before[pin], self.after[pin], start, time)
        return 0

    def _step_limit(self, time, delta, _old_delta, _redo, _ident, _location, _user):
        if time < RAMP_END_S and delta[0] > RAMP_STEP_S:
            delta[0] = RAMP_STEP_S
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.log.append(f"ngspice exit {status}")
        return 0

    def _command(self, text):
        start = len(self.log)
        if self._lib.ngSpice_Command(text.encode()) != 0:
            raise SimulationError(f"ngspice refused '{text}'")
        bad = [line for line in self.log[start:] if BAD_LOG.search(line)]
        if bad:
            raise SimulationError(f"'{text}': {bad[0].strip()}")

    def _info(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1:
            raise SimulationError(f"no vector {name}")
        return info.contents

    def _vector(self, name):
        info = self._info(name)
        return info.realdata[:info.length]

    def _last(self, name):
        info = self._info(name)
        return info.realdata[info.length - 1]

    def _run_until(self, time):
        self._command("delete all")
        self._command(f"stop when time > {time:.9g}")
        self._command("resume" if self.time else "run")
        self.time = self._last("time")
        if self.time < time:
            raise SimulationError(f"the transient stopped at {self.time:.4g} s, short of {time:.4g} s")

    def power_up(self):
        self._run_until(POWER_UP_S)
        return self.offset()

    def offset(self):
        return self._last("out") - self._last("ref")

    def _levels(self):
        """Level of every driven pin's source for the present code and range."""
        levels = {f"vt{bit}": level for bit, level in code_levels(self.code, self.vddd).items()}
        levels["vgain"] = self.gain * self.vddd
        return levels

    def apply(self, code, settle=SETTLE_S):
        """Set the trim pins, let the channel settle, return out - ref in volts."""
        self.code = code
        return self._step(settle)

    def select_range(self, gain, settle=RANGE_SETTLE_S):
        """Drive the gain pin (0 low range, 1 high range), let out settle, return out - ref."""
        if gain not in (0, 1):
            raise ValueError(f"gain {gain} is neither range")
        self.gain = gain
        return self._step(settle)

    def _step(self, settle):
        self.before, self.after = self.after, self._levels()
        self.step_at = self.time + LEAD_S
        for corner in (self.step_at, self.step_at + EDGE_S):
            if not self._lib.ngSpice_SetBkpt(corner):
                raise SimulationError(f"ngspice took no breakpoint at {corner:.6g} s")
        self._run_until(self.time + settle)
        return self.offset()

    def temperature_sweep(self, start, stop, step):
        """{temperature: out - ref} from a DC sweep of temperature, pins as now.

        Each point starts from the one before, which converges where a fresh
        operating point at -40 C often does not.
        """
        # a DC analysis reads the external sources' dc values
        self.settled = True
        for pin, level in self.after.items():
            self._command(f"alter {pin} dc = {level:.6g}")
        self._command("delete all")
        self._command(f"dc temp {start} {stop} {step}")
        temps, outs, refs = (self._vector(name) for name in ("temp-sweep", "out", "ref"))
        expected = int(round((stop - start) / step)) + 1
        if not len(temps) == len(outs) == len(refs) == expected:
            raise SimulationError(f"the sweep from {start} to {stop} C gave {len(temps)} of {expected} points")
        return {round(temp, 6): out - ref for temp, out, ref in zip(temps, outs, refs)}

    def save_log(self):
        (self.folder / "tester.log").write_text("".join(line if line.endswith("\n") else line + "\n" for line in self.log))


def from_signoff(solver="klu"):
    """A Tester on the netlist and corner that signoff hands a command bench."""
    folder = os.environ["SIGNOFF_DIR"]
    return Tester(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_VDDD"],
                  solver)
