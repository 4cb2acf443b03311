import argparse
import fcntl
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from epistep import capture, waves

ROOT = Path(__file__).resolve().parent.parent
BITS = tuple(f"v(d{bit})" for bit in range(9, -1, -1))
PROBES = ("v(clk)", "v(done)", "v(pd)", "v(en)") + BITS + (
    "v(vinp)", "v(vinn)", "v(xadc.topp)", "v(xadc.topn)", "v(xadc.clkc)", "v(xadc.cp)", "v(xadc.cn)",
    "v(vrefp)", "i(vsupply)", "i(vrefp_source)", "i(vrefn_source)")

# lines of an ngspice log that void its results
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"undefined parameter|unable to open|no such command|could not find", re.I | re.M)


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Timing:
    """Bench clock: high (sampling) for a fifth of the period, first rise at lead_ns.

    The fall that ends the first high phase only takes EN in. Where enable_low_ns is given, the
    low phase after that fall lasts only so long, so a run spends no idle period before its
    first sampling window.
    """

    rate_msps: float
    lead_ns: float = 10.0
    edge_ns: float = 0.2
    enable_low_ns: float | None = None

    @property
    def period_ns(self):
        return 1e3 / self.rate_msps

    @property
    def high_ns(self):
        return 0.2 * self.period_ns

    def rise_ns(self, index):
        if index == 0 or self.enable_low_ns is None:
            return self.lead_ns + index * self.period_ns
        return self.lead_ns + self.high_ns + self.enable_low_ns + (index - 1) * self.period_ns

    def fall_ns(self, index):
        return self.rise_ns(index) + self.high_ns

    def window_ns(self, conversion):
        """Start of the sampling window of a conversion; the first CLK fall only takes EN in."""
        return self.rise_ns(conversion + 1)

    def stop_ns(self, conversions):
        """Just past the CLK rise before which the last conversion is read."""
        return self.window_ns(conversions) + 2.0

    def clock(self, vdd, stop_ns):
        """Source text of CLK up to stop_ns, each edge starting at its rise or fall."""
        if self.enable_low_ns is None:
            return (f"pulse(0 {vdd} {self.lead_ns}n {self.edge_ns}n {self.edge_ns}n "
                    f"{self.high_ns - self.edge_ns}n {self.period_ns}n)")
        points = ["0 0"]
        index = 0
        while self.rise_ns(index) < stop_ns:
            rise, fall = self.rise_ns(index), self.fall_ns(index)
            points += [f"{rise:.3f}n 0", f"{rise + self.edge_ns:.3f}n {vdd}",
                       f"{fall:.3f}n {vdd}", f"{fall + self.edge_ns:.3f}n 0"]
            index += 1
        return "pwl(" + " ".join(points) + ")"


# the fall that takes EN in to the first sampling window; the head's flops need a few ns
ENABLE_LOW_NS = 10.0


@dataclass
class Environment:
    vdd: float
    vref: float
    vcm: float
    header: str
    netlist: str
    folder: Path

    @classmethod
    def from_signoff(cls):
        try:
            return cls(vdd=float(os.environ["SIGNOFF_VDD"]), vref=float(os.environ["SIGNOFF_VREF"]),
                       vcm=float(os.environ["SIGNOFF_VCM"]), header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"], folder=Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run this through signoff") from None


def steps(points):
    """PWL text for (ns, volts) points, each change taking 0.2 ns."""
    text = [f"0 {points[0][1]:.9f}"]
    for (_, before), (time, value) in zip(points, points[1:]):
        text.append(f"{time - 0.2:.3f}n {before:.9f} {time:.3f}n {value:.9f}")
    return "pwl(" + " ".join(text) + ")"


def level_inputs(levels, timing, vcm):
    """Each level settles during the conversion before its own sampling window."""
    times = [0.0] + [timing.fall_ns(index + 1) + 2.0 for index in range(len(levels) - 1)]
    return (steps([(time, vcm + level / 2) for time, level in zip(times, levels)]),
            steps([(time, vcm - level / 2) for time, level in zip(times, levels)]))


# the supply ramp of benches/fixture.spice
POWER_UP_NS = 5.0

# a longer step at the onset of a slow last decision left ngspice no solution at any shorter one
MAX_STEP_NS = 0.1


def transient(stop_ns):
    return f"tran 0.1n {stop_ns:.3f}n 0 {MAX_STEP_NS}n"


def input_source(name, signal, start):
    """A signal source in series with one that cancels its value at time zero over the power-up.

    An input held at 1 V while the supply is still at 0 V leaves ngspice no operating point, as an
    unpowered board would not drive it either.
    """
    return [f"v{name} {name}_signal 0 {signal}",
            f"v{name}up {name}_source {name}_signal pwl(0 {-start:.9f} {POWER_UP_NS}n 0)"]


def deck(environment, timing, stop_ns, vinp, vinn, start, en=None, pd=None, extra=(), analysis=None,
         converter=None, probes=()):
    """A deck of the converter in its bench, powered up from zero; start holds the inputs' values at time zero."""
    vdd = environment.vdd
    lines = [
        "* epistep in its bench",
        f".include {environment.header}",
        f".include {environment.netlist}",
        f".include {converter or ROOT / 'spice' / 'epistep.spice'}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        f"vclk clk_source 0 {timing.clock(vdd, stop_ns)}",
        f"ven en_source 0 {en or f'pwl(0 0 5n {vdd})'}",
        f"vpd pd_source 0 {pd or '0'}",
        *input_source("vinp", vinp, start[0]),
        *input_source("vinn", vinn, start[1]),
        *extra,
        ".save " + " ".join(PROBES + tuple(probes)),
        ".control",
        "rusage time",
        *(analysis or [transient(stop_ns)]),
        "rusage time",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt " + " ".join(PROBES + tuple(probes)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# shared by every converter run of the checkout, whichever bench or corner starts it
CORES = ROOT / "build" / "cores"


@contextmanager
def core(folder=CORES, count=None):
    """Hold one of the machine's cores for a run; runs beyond the core count wait for one.

    signoff starts several benches at once, each with its own runs, and two runs on one core
    cost about 10% more CPU time than each on its own.
    """
    count = count or len(os.sched_getaffinity(0))
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(folder / f"core{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                handle.close()
            return
        time.sleep(0.5)


def simulate(deck_text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    with core(), open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    found = FAILURE.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {reason}")


def run_ngspice(deck_text, folder):
    """One single-threaded ngspice run in its own folder; any error in its log raises."""
    simulate(deck_text, folder)
    return waves.read(folder / "waves.txt")


def conversions(table, timing, environment, count):
    """The conversions of a run, without the read that follows the CLK fall taking EN in.

    A count, where given, must match.
    """
    found = [conversion for conversion in capture.codes(table, environment.vdd, bits=BITS)
             if conversion.rise_ns > timing.window_ns(0) + 1.0]
    if count is not None and len(found) != count:
        raise SimulationError(f"{len(found)} conversions read, {count} expected")
    return found


def arguments(description, argv, groups="runs that the record is split into", extra=()):
    """Options shared by the converter-level benches, and on/off flags of a bench's own."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--rate", type=float, default=10.0, help="conversion rate in MS/s")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--groups", type=int, default=1, help=groups)
    for flag, text in extra:
        parser.add_argument(flag, action="store_true", help=text)
    return parser.parse_args(argv)


def in_parallel(function, items, workers):
    with ThreadPoolExecutor(max(1, workers)) as pool:
        return list(pool.map(function, items))


def split(items, groups):
    size = -(-len(items) // max(1, groups))
    return [items[start:start + size] for start in range(0, len(items), size)]


def convert(levels, timing, environment, name, workers=1, groups=1):
    """Codes of the levels (differential volts), split over groups of single-threaded runs."""

    def one(item):
        index, batch = item
        vinp, vinn = level_inputs(batch, timing, environment.vcm)
        start = (environment.vcm + batch[0] / 2, environment.vcm - batch[0] / 2)
        text = deck(environment, timing, timing.stop_ns(len(batch)), vinp, vinn, start)
        table = run_ngspice(text, environment.folder / f"{name}{index}")
        return conversions(table, timing, environment, len(batch))

    results = in_parallel(one, list(enumerate(split(list(levels), groups))), workers)
    return [conversion for batch in results for conversion in batch]
