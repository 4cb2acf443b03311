#!/usr/bin/env python3
"""Plots and figure tables of the datasheet, from one whole signoff run of the models configuration."""

import argparse
import csv
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from epistep import sim, waves  # noqa: E402
from epistep.spectrum import sndr_db  # noqa: E402
from epistep.sine import CYCLES as SINE_CYCLES  # noqa: E402
from model.errors import ParameterError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
# what each row's figure is simulated on; every other row runs the converter or a block on transistors
CONVERTER = "transistors, cmp, slice and drv extracted"
ORIGIN = {"sndr_model": "model", "model_agree": "model against transistors", "logic_delay": "extracted",
          "comparator_noise": "estimate from .noise, cmp extracted", "offset": "transistors, cmp extracted",
          "offset_sigma": "transistors, cmp extracted", "comparator_balance": "transistors, cmp extracted",
          "sampler_start": "transistors, cmp extracted", "setup_time": "transistors, cmp and slice extracted"}
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+\d.eE]+)$", re.M)


class RunError(Exception):
    pass


def printed(path):
    try:
        return {name: float(value) for name, value in FIGURE.findall(Path(path).read_text())}
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RunError(f"{path}: {error}") from None


def spectrum_db(codes):
    record = np.asarray(codes, dtype=float)
    record = record - record.mean()
    window = np.abs(np.fft.rfft(record)) ** 2
    return 10 * np.log10(window / window.max() + 1e-30)


def plot_spectra(transistor_codes, transistor_cycles, model_codes, model_cycles, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.6))
    for axis, codes, cycles, title in (
            (axes[0], transistor_codes, transistor_cycles, f"transistors at tt, {len(transistor_codes)} points"),
            (axes[1], model_codes, model_cycles, f"model at {corner}, worst mismatch draw, {len(model_codes)} points")):
        power = spectrum_db(codes)
        frequency = np.arange(len(power)) / len(codes) * 10.0
        axis.plot(frequency[1:], power[1:], linewidth=0.8)
        axis.set_ylabel("dBc")
        axis.set_ylim(-110, 5)
        axis.set_title(f"{title}: SNDR {sndr_db(codes, cycles):.1f} dB", fontsize=9)
    axes[1].set_xlabel("frequency (MHz) at 10 MS/s")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def plot_linearity(record, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    worst = record["worst"]
    dnl, inl = np.asarray(worst["dnl"]), np.asarray(worst["inl"])
    nominal = np.asarray(record["nominal_levels"])
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 7.2))
    axes[0].plot(nominal, np.arange(1, len(nominal) + 1), linewidth=0.8)
    axes[0].set_xlabel("differential input (V)")
    axes[0].set_ylabel("code")
    axes[0].set_title(f"model at {record['corner']}: transfer (no mismatch), then DNL and INL of the worst draw",
                      fontsize=9)
    axes[1].plot(np.arange(1, len(dnl) + 1), dnl, linewidth=0.6)
    axes[1].set_ylabel("DNL (LSB)")
    axes[2].plot(np.arange(1, len(inl) + 1), inl, linewidth=0.6)
    axes[2].set_ylabel("INL (LSB)")
    axes[2].set_xlabel("code")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def table(rows):
    width = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * size for size in width)
    lines = [rule, "  ".join(cell.ljust(size) for cell, size in zip(rows[0], width)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(size) for cell, size in zip(row, width)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


def values(spec):
    try:
        with open(spec / "values.csv", newline="") as handle:
            return list(csv.DictReader(handle))
    except OSError as error:
        raise RunError(f"{spec / 'values.csv'}: {error.strerror}") from None


def tables(spec, run_name):
    found = values(spec)
    model = {corner: printed(spec / "model" / corner / "command.log") for corner in CORNERS}
    sine = printed(spec / "sine" / "tt" / "command.log")
    setup = {corner: printed(spec / "setup" / corner / "run.log") for corner in CORNERS}

    # rows of the specification
    rows = [["Row", "tt", "ss_cold", "ff_hot", "Unit", "From"]]
    names = []
    for entry in found:
        if entry["row"] not in names:
            names.append(entry["row"])
    for name in names:
        entries = [entry for entry in found if entry["row"] == name]
        cells = []
        for corner in CORNERS:
            hit = [entry for entry in entries if entry["where"].split(",")[0] == corner]
            cells.append(f"{float(hit[0]['value']):.4g}" if hit else "")
        origin = ORIGIN.get(name, CONVERTER)
        rows.append([name, *cells, entries[0]["unit"], origin])

    # figures of the model
    model_rows = [["Figure (model)", "tt", "ss_cold", "ff_hot", "Unit"]]
    for name, label, unit in (("sndr_db", "SNDR, worst of 100 draws", "dB"),
                              ("sndr_median_db", "SNDR, median draw", "dB"),
                              ("sndr_sigma_db", "SNDR spread (sigma over draws)", "dB"),
                              ("enob_bits", "ENOB, worst draw", "bit"),
                              ("enob_median_bits", "ENOB, median draw", "bit"),
                              ("sfdr_db", "SFDR, worst draw", "dB"),
                              ("dnl_lsb", "DNL, worst over draws and codes", "LSB"),
                              ("inl_lsb", "INL, worst over draws and codes", "LSB"),
                              ("decide_ns", "Last decision after CLK falls, slowest of the sine", "ns")):
        model_rows.append([label] + [f"{model[corner][name]:.4g}" if name in model[corner] else "" for corner in CORNERS]
                          + [unit])

    # input range and gain error from the transistor ramp's end-point line and from the model
    range_rows = [["Figure", "tt", "ss_cold", "ff_hot", "Unit"]]
    ramps = {corner: read_json(spec / "ramp" / corner / "ramp.json") for corner in CORNERS}
    spans = {corner: 1024 / ramps[corner]["line"]["gain"] for corner in CORNERS}
    vref = {corner: ramps[corner]["lsb_v"] * 512 for corner in CORNERS}
    range_rows.append(["Full-scale range, transistor ramp"] + [f"{spans[corner]:.4f}" for corner in CORNERS] + ["V"])
    range_rows.append(["Gain error, transistor ramp"]
                      + [f"{(spans[corner] / (2 * vref[corner]) - 1) * 100:.3f}" for corner in CORNERS] + ["%"])
    range_rows.append(["Full-scale range, model"] + [f"{model[corner]['range_v']:.4f}" for corner in CORNERS] + ["V"])
    range_rows.append(["Gain error, model"] + [f"{model[corner]['gain_error_percent']:.3f}" for corner in CORNERS] + ["%"])

    # current by block and the figure of merit
    blocks = [("i_head_ua", "head"), ("i_sampler_ua", "bootstrapped switches"), ("i_comparator_ua", "comparator"),
              ("i_slices_ua", "ten slices"), ("i_drivers_ua", "DAC drivers, from VDD")]
    current_rows = [["Block", "Current (uA)"]]
    for name, label in blocks:
        if name not in sine:
            raise RunError(f"the sine run printed no {name}")
        current_rows.append([label, f"{sine[name]:.2f}"])
    reference = -sine["i_vrefn_ua"]
    current_rows.append(["reference, through the drivers into the array", f"{reference:.2f}"])
    rest = sine["i_total_ua"] - reference - sum(sine[name] for name, _ in blocks)
    current_rows.append(["rest of VDD (decoupling's charge over the record)", f"{rest:.2f}"])
    current_rows.append(["total from VDD and VREFP", f"{sine['i_total_ua']:.2f}"])
    power_w = sine["i_total_ua"] * 1e-6 * 1.2
    enob = model["tt"]["enob_median_bits"]
    fom = power_w / (2 ** enob * 10e6) * 1e15

    setup_rows = [["Figure", "tt", "ss_cold", "ff_hot", "Unit"]]
    for name, label in (("setup_ns", "D0 at VDD/2 before DONE at VDD/2"),
                        ("setup_90_ns", "D0 at 90% of VDD before DONE at VDD/2")):
        setup_rows.append([label] + [f"{setup[corner][name]:.3f}" for corner in CORNERS] + ["ns"])

    text = [f".. generated by scripts/datasheet.py (make datasheet) from {run_name}; do not edit by hand", "",
            ".. _figures-rows:", "", table(rows), "", ".. _figures-model:", "", table(model_rows), "",
            ".. _figures-range:", "", table(range_rows), "",
            ".. _figures-current:", "", table(current_rows), "", ".. _figures-setup:", "", table(setup_rows), "",
            ".. _figures-substitutions:", "",
            f".. |run| replace:: {run_name}",
            f".. |fom| replace:: {fom:.1f} fJ per conversion step",
            f".. |fom_inputs| replace:: {sine['i_total_ua']:.2f} uA at 1.2 V and the model's median ENOB of "
            f"{enob:.2f} bit at tt", ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT), help="project root of the checkout whose signoff run is read")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)

    run = Path(arguments.run)
    spec = run / "build" / "signoff" / "epistep" / "spec"
    out = Path(arguments.out)
    try:
        commit = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], check=True,
                                capture_output=True, text=True).stdout.strip()
        run_name = f"the signoff run of signoff/epistep.toml on commit {commit}"
        (out / "datasheet_figures.rst").write_text(tables(spec, run_name))

        model_tt = read_json(spec / "model" / "tt" / "model.json")
        sine_codes = [int(code) for code in
                      re.search(r"^codes (.*)$", (spec / "sine" / "tt" / "command.log").read_text(), re.M).group(1).split()]
        plot_spectra(sine_codes, SINE_CYCLES, model_tt["worst"]["codes"], model_tt["cycles"], "tt", out / "plots" / "spectrum.png")
        plot_linearity(model_tt, out / "plots" / "model_linearity.png")

        ramp = read_json(spec / "ramp" / "tt" / "ramp.json")
        ramp["corner"] = "tt"
        sim.plot_transfer(ramp, out / "plots" / "transfer_tt.png")
        table_tt = waves.read(spec / "ramp" / "tt" / "pass2-0" / "waves.txt")
        sim.plot_conversion(table_tt, ramp["first_window_ns"], 1e3 / ramp["rate_msps"], out / "plots" / "conversion_tt.png")
    except (RunError, OSError, KeyError, AttributeError, subprocess.CalledProcessError, waves.MeasurementError,
            ParameterError) as error:
        print(f"datasheet: the run in {run} cannot be read: {error}", file=sys.stderr)
        return 1
    print(f"datasheet figures and plots written to {out} from {run_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
