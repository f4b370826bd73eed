# Datasheet plots

import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SIZE = (6, 4)
DPI = 100
MODEL_HEADER = ["sample", "code", "iip2_untrimmed_dbm", "iip2_trimmed_dbm"]

# Differential IIP2 at code 32 in dBm, seeds 1 to 12 at tt, schematic, typed from
# Differential IM2 records, section "Trim vector and seeded samples"
TRANSISTOR_IIP2_DBM = [108.1, 88.9, 89.8, 80.2, 95.0, 82.5, 87.7, 108.5, 93.3, 86.6, 97.0, 96.1]


def read_values(path):
    if not os.path.isfile(path):
        sys.exit("datasheet: %s is missing, run its sweep first" % path)
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner, *conditions = record["where"].split()
            settings = dict(condition.split("=", 1) for condition in conditions)
            values.setdefault(record["row"], []).append((corner, settings, float(record["value"])))
    print("datasheet: read %s" % path)
    return values


def curve(values, row, setting, corner="tt"):
    points = sorted((float(settings[setting]), value)
                    for name, settings, value in values.get(row, [])
                    if name == corner and setting in settings)
    if not points:
        sys.exit("datasheet: no %s against %s at %s" % (row, setting, corner))
    return [x for x, _ in points], [y for _, y in points]


def read_model(path):
    if not os.path.isfile(path):
        sys.exit("datasheet: model sample table %s is missing, run the model bench first" % path)
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != MODEL_HEADER:
            sys.exit("datasheet: %s has header %s, expected %s" % (path, header, ",".join(MODEL_HEADER)))
        untrimmed, trimmed = [], []
        for line, fields in enumerate(reader, start=2):
            try:
                before, after = float(fields[2]), float(fields[3])
            except (IndexError, ValueError):
                sys.exit("datasheet: %s line %d is not a sample: %s" % (path, line, fields))
            if not (math.isfinite(before) and math.isfinite(after)):
                sys.exit("datasheet: %s line %d holds a value that is not finite" % (path, line))
            untrimmed.append(before)
            trimmed.append(after)
    if not untrimmed:
        sys.exit("datasheet: %s holds no samples" % path)
    print("datasheet: read %d model samples from %s" % (len(untrimmed), path))
    return untrimmed, trimmed


def percentiles(samples):
    count = len(samples)
    return [100.0 * (rank + 0.5) / count for rank in range(count)], sorted(samples)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print("datasheet: wrote %s (%d bytes)" % (path, os.path.getsize(path)))


def plot_lo_power(values, path):
    figure, (gain_axes, iip3_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    gain_axes.plot(*curve(values, "function", "lo_dbm"), "o-")
    gain_axes.set_ylabel("Conversion gain (dB)")
    iip3_axes.plot(*curve(values, "iip3", "lo_dbm"), "s-", color="tab:red")
    iip3_axes.set_ylabel("IIP3 (dBm)")
    iip3_axes.set_xlabel("LO power (dBm)")
    for axes in (gain_axes, iip3_axes):
        axes.grid(True)
    gain_axes.set_title("Two tones at -20 dBm each, tt, extracted core")
    save(figure, path)


def plot_gain_temperature(values, path):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(*curve(values, "conversion_gain", "temp"), "o-")
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("One tone at -40 dBm, tt process and 2.5 V, extracted core")
    axes.grid(True)
    save(figure, path)


def plot_trim(values, path):
    figure, axes = plt.subplots(figsize=SIZE)
    corners = sorted({name for name, _, _ in values.get("trim_load_change", [])})
    if not corners:
        sys.exit("datasheet: no trim_load_change figures")
    for corner in corners:
        axes.plot(*curve(values, "trim_load_change", "code", corner), ".-", label=corner)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("RL_P change against RL_N (%)")
    axes.set_xticks(range(0, 65, 8))
    axes.set_title("Trim load change, extracted core")
    axes.grid(True)
    axes.legend()
    save(figure, path)


def plot_iip2(untrimmed, trimmed, path):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(*percentiles(untrimmed), "-", label="model, code 32")
    axes.plot(*percentiles(trimmed), "-", label="model, trimmed")
    axes.plot(*percentiles(TRANSISTOR_IIP2_DBM), "o", color="black",
              label="transistors, code 32 (schematic)")
    axes.axhline(55, color="gray", linestyle="--", label="+55 dBm, specification")
    axes.axvline(5, color="gray", linestyle=":")
    axes.set_xlabel("Samples at or below (%)")
    axes.set_ylabel("Differential IIP2 (dBm)")
    axes.set_title("Differential IIP2 before and after trim, tt")
    axes.grid(True)
    axes.legend(fontsize="small")
    save(figure, path)


def main(sweeps, model_samples, out):
    twotone = read_values(os.path.join(sweeps, "twotone_lo", "spec", "values.csv"))
    gain = read_values(os.path.join(sweeps, "gain_temp", "spec", "values.csv"))
    trim = read_values(os.path.join(sweeps, "trim_table", "spec", "values.csv"))

    # Plot the transistor sweeps
    plot_lo_power(twotone, os.path.join(out, "datasheet_lo_power.png"))
    plot_gain_temperature(gain, os.path.join(out, "datasheet_gain_temperature.png"))
    plot_trim(trim, os.path.join(out, "datasheet_trim.png"))

    # Plot the model's samples last, so a missing table stops only this plot
    untrimmed, trimmed = read_model(model_samples)
    plot_iip2(untrimmed, trimmed, os.path.join(out, "datasheet_iip2.png"))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: datasheet_plots.py SWEEPS_FOLDER MODEL_SAMPLES.csv OUT_FOLDER")
    main(*sys.argv[1:])
