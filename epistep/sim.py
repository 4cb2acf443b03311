"""Ramp of the whole converter at one corner, with its transfer and one conversion plotted."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

from epistep import validity, waves
from epistep.converter import ROOT


def plot_transfer(record, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    second = record["pass_two"]
    error = [code - target for code, target in zip(second["codes"], second["targets"])]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    top.plot(second["inputs"], second["codes"], "o", markersize=3)
    top.set_ylabel("code")
    top.set_title(f"ramp at {record['corner']}, {record['rate_msps']:g} MS/s (cmp, slice and drv extracted)")
    bottom.stem(second["inputs"], error, label="transistors")
    if "model_codes" in second:
        model = [code - target for code, target in zip(second["model_codes"], second["targets"])]
        bottom.plot(second["inputs"], model, "x", color="black", label="model")
        bottom.legend(loc="upper right", fontsize=7)
    bottom.axhline(1.0, color="red", linewidth=0.8)
    bottom.axhline(-1.0, color="red", linewidth=0.8)
    bottom.set_ylabel("code - line (LSB)")
    bottom.set_xlabel("differential input (V)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_conversion(table, start, period_ns, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = table["time"] * 1e9
    keep = (time >= start - 2) & (time <= start + period_ns)
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True)
    axes[0].plot(time[keep], table["v(clk)"][keep], label="CLK")
    axes[0].plot(time[keep], table["v(xadc.clkc)"][keep], label="CLKC")
    axes[0].plot(time[keep], table["v(done)"][keep], label="DONE")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[0].set_ylabel("V")
    axes[1].plot(time[keep], table["v(xadc.topp)"][keep], label="top plate P")
    axes[1].plot(time[keep], table["v(xadc.topn)"][keep], label="top plate N")
    axes[1].legend(loc="upper right", fontsize=7)
    axes[1].set_ylabel("V")
    residue = (table["v(xadc.topp)"] - table["v(xadc.topn)"]) * 1e3
    axes[2].plot(time[keep], residue[keep])
    axes[2].set_ylim(-60, 60)
    axes[2].set_ylabel("residue (mV)")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title("one conversion (cmp, slice and drv extracted)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bench", default="ramp")
    parser.add_argument("--out", default="build/sim")
    arguments = parser.parse_args(argv)

    # signoff's own exit status also counts rows that this bench cannot print yet (model_agree),
    # so success here means that the ramp ran and left its results
    subprocess.run(["signoff", "sim", "signoff/epistep.toml", arguments.bench, "--corner", arguments.corner], cwd=ROOT)
    folder = ROOT / "build" / "signoff" / f"epistep.sim.{arguments.bench}" / "spec" / arguments.bench / arguments.corner
    try:
        record = json.loads((folder / "ramp.json").read_text())
        table = waves.read(folder / "pass2-0" / "waves.txt")
        stuck = validity.stuck_bits(record["pass_one"]["codes"] + record["pass_two"]["codes"])
    except (OSError, ValueError, KeyError, waves.MeasurementError) as error:
        print(f"sim: the ramp left no usable results in {folder}: {error}", file=sys.stderr)
        return 1
    record["corner"] = arguments.corner

    second = record["pass_two"]
    for level, target, code in zip(second["inputs"], second["targets"], second["codes"]):
        print(f"level {level:+.6f} V  line {target:7.1f}  code {code:4d}")
    late = [index for index, decide in enumerate(record["decide_ns"]) if decide is None]
    if late:
        print(f"conversions {late} raised no DONE that held until the read")
    if stuck:
        print("stuck bits " + ", ".join(f"{bit} at {value}" for bit, value in stuck))
    if not late and not stuck:
        error = max(abs(code - target) for code, target in zip(second["codes"], second["targets"]))
        print(f"inl {error:.2f} LSB, decisions within {max(record['decide_ns']):.1f} ns")

    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    plot_transfer(record, out / f"transfer_{arguments.corner}.png")
    plot_conversion(table, record["first_window_ns"], 1e3 / record["rate_msps"], out / f"conversion_{arguments.corner}.png")
    print(f"plots in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
