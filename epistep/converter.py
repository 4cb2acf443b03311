import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from epistep import capture, waves

ROOT = Path(__file__).resolve().parent.parent
BITS = tuple(f"v(d{bit})" for bit in range(9, -1, -1))
PROBES = ("v(clk)", "v(done)") + BITS + (
    "v(vinp)", "v(vinn)", "v(xadc.topp)", "v(xadc.topn)", "v(xadc.clkc)", "v(xadc.cp)", "v(xadc.cn)",
    "v(vrefp)", "i(vsupply)", "i(vrefp_source)")

# lines of an ngspice log that void its results
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"undefined parameter|unable to open|no such command|could not find", re.I | re.M)


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Timing:
    """Bench clock: high (sampling) for a fifth of the period, first rise at lead_ns."""

    rate_msps: float
    lead_ns: float = 10.0
    edge_ns: float = 0.2

    @property
    def period_ns(self):
        return 1e3 / self.rate_msps

    @property
    def high_ns(self):
        return 0.2 * self.period_ns

    def window_start_ns(self, index):
        """Sampling window of conversion index; the first CLK fall only takes EN in."""
        return self.lead_ns + (index + 1) * self.period_ns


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


def input_pwl(levels, timing, vcm, sign):
    """Each level settles during the conversion before its own sampling window."""
    points = []
    for index, level in enumerate(levels):
        start = 0.0 if index == 0 else timing.window_start_ns(index - 1) + timing.high_ns + 2.0
        value = vcm + sign * level / 2
        if points:
            points.append(f"{start - 0.5:.3f}n {points[-1].split()[1]}")
        points.append(f"{start:.3f}n {value:.9f}")
    return " ".join(points)


def deck(levels, timing, environment, wave_file, stop_ns=None):
    """A deck converting every level once, in order."""
    period = timing.period_ns
    stop = stop_ns or timing.window_start_ns(len(levels)) + 2.0
    lines = [
        "* epistep conversions",
        f".include {environment.header}",
        f".include {environment.netlist}",
        f".include {ROOT / 'spice' / 'epistep.spice'}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        f"vclk clk_source 0 pulse(0 {environment.vdd} {timing.lead_ns}n {timing.edge_ns}n {timing.edge_ns}n "
        f"{timing.high_ns - timing.edge_ns}n {period}n)",
        f"ven en_source 0 {environment.vdd}",
        "vpd pd_source 0 0",
        f"vinp vinp_source 0 pwl({input_pwl(levels, timing, environment.vcm, +1)})",
        f"vinn vinn_source 0 pwl({input_pwl(levels, timing, environment.vcm, -1)})",
        ".save " + " ".join(PROBES),
        ".control",
        f"tran 0.1n {stop:.3f}n 0 0.5n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave_file} " + " ".join(PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_text, folder):
    """One single-threaded ngspice run in its own folder; any error in its log raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    found = FAILURE.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {reason}")
    return text


def convert(levels, timing, environment, name, workers=1, groups=1):
    """Codes of the levels (differential volts), split over groups of single-threaded runs."""
    size = -(-len(levels) // groups)
    batches = [levels[start:start + size] for start in range(0, len(levels), size)]

    def one(item):
        index, batch = item
        folder = environment.folder / f"{name}{index}"
        run_ngspice(deck(batch, timing, environment, "waves.txt"), folder)
        table = waves.read(folder / "waves.txt")
        # the CLK fall that takes EN in starts no conversion, so its read is dropped
        found = [conversion for conversion in capture.codes(table, environment.vdd, bits=BITS)
                 if conversion.rise_ns > timing.window_start_ns(0) + 1.0]
        if len(found) != len(batch):
            raise SimulationError(f"{folder}: {len(found)} conversions read, {len(batch)} expected")
        return found

    with ThreadPoolExecutor(max(1, workers)) as pool:
        results = list(pool.map(one, enumerate(batches)))
    return [conversion for batch in results for conversion in batch]
