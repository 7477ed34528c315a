# ----------------------------------------------------------------------
# plots.py  -  datasheet curves from the recorded CSV files
# ----------------------------------------------------------------------
import csv
import math
import os
import re
import sys

try:
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError as error:
    sys.stderr.write("plots: %s; python3 -m pip install matplotlib\n" % error)
    sys.exit(1)

WIDTH_IN    = 8.0
HEIGHT_IN   = 5.0
DPI         = 100
MAX_BYTES   = 100_000
FULL_SCALE  = 2.4
STEP_BAND   = 0.002*FULL_SCALE
SETTLE_MAX  = 20.0
OFFSET_MAX  = 2.0
FLAT_MAX    = 6.0
WAKE_MAX    = 50.0
WAKE_SHARE  = 0.05
COLOURS     = {"tt": "#1f77b4", "ss": "#2ca02c", "ff": "#d62728"}
SPARE       = ["#9467bd", "#8c564b", "#e377c2", "#7f7f7f", "#bcbd22", "#17becf"]
LOOP_COLOURS = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728"] + SPARE

# ----------------------------------------------------------------------
# records: file, text columns, number columns
# ----------------------------------------------------------------------
RECORDS = {
    "linearity":       ("linearity.csv",        ["corner"],         ["d_na", "out_v", "deviation_mv"]),
    "linearity_check": ("linearity_check.csv",  [],                 ["d_na", "out_transistors_v", "out_model_v", "difference_mv"]),
    "calibration":     ("calibration.csv",      ["corner"],         ["seed", "untrimmed_na", "code", "trimmed_na", "flat_field_na"]),
    "flat":            ("calibration_flat.csv", ["corner"],         ["level_na", "before_min_na", "before_max_na", "after_min_na", "after_max_na"]),
    "step":            ("step.csv",             ["corner"],         ["time_us", "out_v"]),
    "loops":           ("loops.csv",            ["loop", "corner"], ["frequency_hz", "gain_db", "phase_deg"]),
    "spectrum":        ("spectrum.csv",         ["corner", "view"], ["frequency_hz", "noise_na_per_rthz"]),
    "wake":            ("wake.csv",             ["corner"],         ["down_us", "time_us", "out_v", "idd_ua"]),
}

# picture: the records it draws from
PLOTS = {
    "transfer":         ["linearity", "linearity_check"],
    "flat_field":       ["flat"],
    "offset_histogram": ["calibration"],
    "step":             ["step"],
    "loops":            ["loops"],
    "noise":            ["spectrum"],
    "wake":             ["wake"],
}


class RecordError(Exception):
    pass


class Record:
    def __init__(self, path, comments, text, numbers):
        self.path     = path
        self.comments = comments
        self.text     = text
        self.numbers  = numbers

    def groups(self, *keys):
        """Row indices of each distinct value of the columns, in order of appearance."""
        found = {}
        columns = (self.text[key] if key in self.text else self.numbers[key].tolist() for key in keys)
        for i, value in enumerate(zip(*columns)):
            found.setdefault(value if len(keys) > 1 else value[0], []).append(i)
        return {key: np.array(rows) for key, rows in found.items()}

    def source(self):
        """The record's file name and view, for the picture's foot line."""
        for line in self.comments:
            match = re.match(r"#\s*view\s*[:=]\s*(.+)$", line, re.IGNORECASE)
            if match:
                return "%s (%s)" % (os.path.basename(self.path), match.group(1).strip())
        return os.path.basename(self.path)


# ----------------------------------------------------------------------
# reading and checking a record
# ----------------------------------------------------------------------
def read_record(folder, name):
    filename, text_columns, number_columns = RECORDS[name]
    path = os.path.join(folder, filename)
    if not os.path.isfile(path):
        raise RecordError("%s: no such record" % path)
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()

    comments = []
    while lines and lines[0].startswith("#"):
        comments.append(lines.pop(0))
    if not comments:
        raise RecordError("%s: no comment lines naming the run that made it" % path)

    columns = text_columns + number_columns
    if not lines:
        raise RecordError("%s: no header row" % path)
    found = [field.strip() for field in lines[0].split(",")]
    if found != columns:
        raise RecordError("%s: header is %s, expected %s" % (path, ",".join(found), ",".join(columns)))

    text = {column: [] for column in text_columns}
    numbers = {column: [] for column in number_columns}
    for number, fields in enumerate(csv.reader(lines[1:]), start=len(comments) + 2):
        if not fields:
            continue
        if len(fields) != len(columns):
            raise RecordError("%s line %d: %d fields, expected %d" % (path, number, len(fields), len(columns)))
        for column, field in zip(text_columns, fields):
            if not field.strip():
                raise RecordError("%s line %d: empty %s" % (path, number, column))
            text[column].append(field.strip())
        for column, field in zip(number_columns, fields[len(text_columns):]):
            try:
                value = float(field)
            except ValueError:
                raise RecordError("%s line %d: %s is not a number (%r)" % (path, number, column, field))
            if not math.isfinite(value):
                raise RecordError("%s line %d: %s is not finite" % (path, number, column))
            numbers[column].append(value)

    rows = len(numbers[number_columns[0]])
    if rows < 2:
        raise RecordError("%s: %d data rows" % (path, rows))
    record = Record(path, comments, text, {key: np.array(values) for key, values in numbers.items()})
    check = CHECKS.get(name)
    if check:
        check(record)
    return record


def rising(record, column, *keys):
    for key, rows in record.groups(*keys).items():
        if len(rows) < 2 or np.any(np.diff(record.numbers[column][rows]) <= 0):
            raise RecordError("%s: %s of %s does not rise through at least two rows" % (record.path, column, key))


def positive(record, column):
    if np.any(record.numbers[column] <= 0):
        raise RecordError("%s: %s must be positive for a log axis" % (record.path, column))


def check_spectrum(record):
    rising(record, "frequency_hz", "corner", "view")
    positive(record, "frequency_hz")
    positive(record, "noise_na_per_rthz")


def check_loops(record):
    rising(record, "frequency_hz", "loop", "corner")
    positive(record, "frequency_hz")
    for key, rows in record.groups("loop", "corner").items():
        gain = record.numbers["gain_db"][rows]
        if not np.any((gain[:-1] >= 0) & (gain[1:] < 0)):
            raise RecordError("%s: loop %s, %s never falls through 0 dB" % (record.path, *key))


def check_flat(record):
    rising(record, "level_na", "corner")
    for before, after in (("before_min_na", "before_max_na"), ("after_min_na", "after_max_na")):
        if np.any(record.numbers[before] > record.numbers[after]):
            raise RecordError("%s: %s above %s" % (record.path, before, after))


def check_wake(record):
    rising(record, "time_us", "corner", "down_us")
    positive(record, "down_us")
    for (corner, down), rows in record.groups("corner", "down_us").items():
        time = record.numbers["time_us"][rows]
        if not time[0] < 0 < time[-1]:
            raise RecordError("%s: %s, %g us down does not span EN rising" % (record.path, corner, down))
        if record.numbers["idd_ua"][rows][-1] <= 0:
            raise RecordError("%s: %s, %g us down ends with no current drawn from VDD" % (record.path, corner, down))


CHECKS = {
    "linearity":       lambda record: rising(record, "d_na", "corner"),
    "linearity_check": lambda record: rising(record, "d_na"),
    "flat":            check_flat,
    "step":            lambda record: rising(record, "time_us", "corner"),
    "loops":           check_loops,
    "spectrum":        check_spectrum,
    "wake":            check_wake,
}


# ----------------------------------------------------------------------
# figure helpers
# ----------------------------------------------------------------------
def colour(key, order):
    if key in COLOURS:
        return COLOURS[key]
    return SPARE[order % len(SPARE)]


def figure():
    return plt.figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)


def finish(fig, path, records):
    # one line a record, so that a long view stays inside the picture
    lines = ["Records: " + records[0].source()] + ["         " + record.source() for record in records[1:]]
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="#555555", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.025 + 0.02 * len(lines), 1, 1))
    fig.savefig(path + ".new.png", dpi=DPI)
    plt.close(fig)
    size = os.path.getsize(path + ".new.png")
    if size > MAX_BYTES:
        os.remove(path + ".new.png")
        raise RecordError("%s: %d bytes, over %d" % (path, size, MAX_BYTES))
    os.replace(path + ".new.png", path)
    print("plots: wrote %s (%d bytes)" % (path, size))


def grid(axis):
    axis.grid(True, which="major", color="#dddddd", linewidth=0.6)
    axis.tick_params(labelsize=8)


# ----------------------------------------------------------------------
# transfer and linearity
# ----------------------------------------------------------------------
def plot_transfer(path, linearity, check):
    fig = figure()
    layout = fig.add_gridspec(2, 2, width_ratios=(1.2, 1))
    transfer = fig.add_subplot(layout[:, 0])
    deviation = fig.add_subplot(layout[0, 1])
    difference = fig.add_subplot(layout[1, 1], sharex=deviation)

    for order, (corner, rows) in enumerate(linearity.groups("corner").items()):
        d = linearity.numbers["d_na"][rows]
        transfer.plot(d, linearity.numbers["out_v"][rows], color=colour(corner, order), lw=1.2, label="model, " + corner)
        deviation.plot(d, linearity.numbers["deviation_mv"][rows], color=colour(corner, order), lw=1.0, label=corner)

    d = check.numbers["d_na"]
    every = max(1, len(d)//25)
    transfer.plot(d[::every], check.numbers["out_transistors_v"][::every], "o", ms=3, mfc="none",
                  color="black", label="transistors, ss, 85 C")
    difference.plot(d, check.numbers["difference_mv"], color="black", lw=1.0)

    transfer.set_xlabel("d (nA)", fontsize=9)
    transfer.set_ylabel("OUT (V)", fontsize=9)
    transfer.set_title("Transfer", fontsize=10)
    transfer.legend(fontsize=8, loc="upper left")
    deviation.set_ylabel("from best line (mV)", fontsize=9)
    deviation.set_title("Deviation from the best straight line", fontsize=10)
    deviation.legend(fontsize=8, ncol=3)
    difference.set_xlabel("d (nA)", fontsize=9)
    difference.set_ylabel("difference (mV)", fontsize=9)
    difference.set_title("Model against transistors, ss, 85 C", fontsize=10)
    for axis in (transfer, deviation, difference):
        grid(axis)
    finish(fig, path, [linearity, check])


# ----------------------------------------------------------------------
# flat field and offset
# ----------------------------------------------------------------------
def plot_flat_field(path, flat):
    fig = figure()
    before = fig.add_subplot(1, 2, 1)
    after = fig.add_subplot(1, 2, 2, sharex=before)
    for order, (corner, rows) in enumerate(flat.groups("corner").items()):
        level = flat.numbers["level_na"][rows]
        for axis, low, high in ((before, "before_min_na", "before_max_na"), (after, "after_min_na", "after_max_na")):
            axis.fill_between(level, flat.numbers[low][rows], flat.numbers[high][rows],
                              color=colour(corner, order), alpha=0.25, lw=0)
            axis.plot(level, flat.numbers[low][rows], color=colour(corner, order), lw=0.8, label=corner)
            axis.plot(level, flat.numbers[high][rows], color=colour(corner, order), lw=0.8)
    for axis in (before, after):
        axis.axhline(FLAT_MAX, color="black", ls="--", lw=0.8)
        axis.axhline(-FLAT_MAX, color="black", ls="--", lw=0.8, label="limit, 6 nA")
        axis.set_xlabel("level, nine equal inputs (nA)", fontsize=9)
        axis.set_ylabel("flat-field error (nA)", fontsize=9)
        axis.legend(fontsize=8)
        grid(axis)
    before.set_title("Before trim, spread of the samples", fontsize=10)
    after.set_title("After trim, spread of the samples", fontsize=10)
    finish(fig, path, [flat])


def plot_offset_histogram(path, calibration):
    fig = figure()
    panels = ((fig.add_subplot(1, 2, 1), "untrimmed_na", "Untrimmed offset", 0.25),
              (fig.add_subplot(1, 2, 2), "trimmed_na", "Trimmed offset", 0.1))
    groups = calibration.groups("corner")
    for axis, column, title, width in panels:
        values = calibration.numbers[column]
        reach = max(OFFSET_MAX + width, np.max(np.abs(values)) + width)
        edges = np.arange(-math.ceil(reach/width)*width, reach + width, width)
        axis.hist([values[rows] for rows in groups.values()], bins=edges, stacked=True,
                  color=[colour(corner, order) for order, corner in enumerate(groups)],
                  label=list(groups), edgecolor="white", linewidth=0.4)
        axis.axvline(OFFSET_MAX, color="black", ls="--", lw=0.8)
        axis.axvline(-OFFSET_MAX, color="black", ls="--", lw=0.8, label="limit, 2 nA")
        axis.set_xlabel("input-referred offset (nA)", fontsize=9)
        axis.set_ylabel("samples", fontsize=9)
        axis.set_title("%s, %d samples" % (title, len(values)), fontsize=10)
        axis.legend(fontsize=8)
        grid(axis)
    finish(fig, path, [calibration])


# ----------------------------------------------------------------------
# step
# ----------------------------------------------------------------------
def plot_step(path, step):
    fig = figure()
    swing = fig.add_subplot(1, 2, 1)
    error = fig.add_subplot(1, 2, 2, sharex=swing)
    for order, (corner, rows) in enumerate(step.groups("corner").items()):
        time = step.numbers["time_us"][rows]
        out = step.numbers["out_v"][rows]
        final = out[-1]
        outside = np.nonzero(np.abs(out - final) > STEP_BAND)[0]
        settled = time[outside[-1]] if len(outside) else time[0]
        label = "%s, %.1f us" % (corner, max(settled, 0.0))
        swing.plot(time, out, color=colour(corner, order), lw=1.2, label=corner)
        error.plot(time, 1e3*(out - final), color=colour(corner, order), lw=1.2, label=label)
    error.axhspan(-1e3*STEP_BAND, 1e3*STEP_BAND, color="#cccccc", alpha=0.6, lw=0, label="0.2 % of full scale")
    error.axvline(SETTLE_MAX, color="black", ls="--", lw=0.8, label="limit, 20 us")
    error.set_ylim(-6e3*STEP_BAND, 6e3*STEP_BAND)
    swing.set_title("OUT into 2 pF", fontsize=10)
    swing.set_ylabel("OUT (V)", fontsize=9)
    error.set_title("Distance from the final value", fontsize=10)
    error.set_ylabel("OUT less final value (mV)", fontsize=9)
    for axis in (swing, error):
        axis.set_xlabel("time from the step (us)", fontsize=9)
        axis.legend(fontsize=8, loc="lower right")
        grid(axis)
    finish(fig, path, [step])


# ----------------------------------------------------------------------
# loops
# ----------------------------------------------------------------------
def crossing(frequency, gain_db, phase_deg):
    """Last unity crossing, interpolated on the linear frequency scale as ngspice's meas does."""
    i = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0][-1]
    magnitude = 10.0**(gain_db[i:i + 2]/20.0)
    share = (magnitude[0] - 1.0)/(magnitude[0] - magnitude[1])
    unity = frequency[i] + share*(frequency[i + 1] - frequency[i])
    return unity, phase_deg[i] + share*(phase_deg[i + 1] - phase_deg[i])


def plot_loops(path, loops):
    fig = figure()
    gain = fig.add_subplot(2, 1, 1)
    phase = fig.add_subplot(2, 1, 2, sharex=gain)
    for order, ((loop, corner), rows) in enumerate(loops.groups("loop", "corner").items()):
        frequency = loops.numbers["frequency_hz"][rows]
        gain_db = loops.numbers["gain_db"][rows]
        phase_deg = loops.numbers["phase_deg"][rows]
        unity, phase_unity = crossing(frequency, gain_db, phase_deg)
        margin = 180.0 + phase_unity
        label = "%s, %s, %.1f deg" % (loop.replace("_", " "), corner, margin)
        line = LOOP_COLOURS[order % len(LOOP_COLOURS)]
        gain.semilogx(frequency, gain_db, color=line, lw=1.2, label=label)
        phase.semilogx(frequency, phase_deg, color=line, lw=1.2)
        phase.plot(unity, phase_unity, "o", ms=4, color=line)
    gain.axhline(0, color="black", lw=0.8)
    phase.axhline(-180, color="black", lw=0.8)
    gain.set_ylabel("loop gain (dB)", fontsize=9)
    gain.set_title("Loop gain and phase, margin at the unity crossing (dot)", fontsize=10)
    gain.legend(fontsize=8, loc="lower left")
    phase.set_ylabel("phase (deg)", fontsize=9)
    phase.set_xlabel("frequency (Hz)", fontsize=9)
    phase.set_yticks(np.arange(-540, 181, 90))
    phase.set_ylim(max(-540, np.min(loops.numbers["phase_deg"]) - 20), min(180, np.max(loops.numbers["phase_deg"]) + 20))
    for axis in (gain, phase):
        grid(axis)
    finish(fig, path, [loops])


# ----------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------
def plot_noise(path, spectrum):
    fig = figure()
    axis = fig.add_subplot(1, 1, 1)
    corners = list(spectrum.groups("corner"))
    for (corner, view), rows in spectrum.groups("corner", "view").items():
        style = "-" if view == "transistors" else "--"
        axis.loglog(spectrum.numbers["frequency_hz"][rows], spectrum.numbers["noise_na_per_rthz"][rows],
                    style, color=colour(corner, corners.index(corner)), lw=1.2, label="%s, %s" % (view, corner))
    axis.set_xlabel("frequency (Hz)", fontsize=9)
    axis.set_ylabel("input-referred noise (nA/rtHz)", fontsize=9)
    axis.set_title("Input-referred noise density", fontsize=10)
    axis.legend(fontsize=8)
    grid(axis)
    axis.grid(True, which="minor", color="#f0f0f0", linewidth=0.4)
    finish(fig, path, [spectrum])


# ----------------------------------------------------------------------
# wake
# ----------------------------------------------------------------------
# The level before EN fell lies outside the window of a long power-down,
# so the bands are taken about the window's settled end instead.
def back(time, out, idd):
    """Last time after EN rose outside either band."""
    outside = (time > 0) & ((np.abs(out - out[-1]) > STEP_BAND) | (np.abs(idd - idd[-1]) > WAKE_SHARE*abs(idd[-1])))
    return max(time[np.nonzero(outside)[0][-1]], 0.0) if np.any(outside) else 0.0


def down_label(down):
    return "%g ms" % (down/1000.0) if down >= 1000.0 else "%g us" % down


def plot_wake(path, wake):
    fig = figure()
    output = fig.add_subplot(2, 1, 1)
    supply = fig.add_subplot(2, 1, 2, sharex=output)
    corners = list(wake.groups("corner"))
    lengths = sorted(set(wake.numbers["down_us"]))
    styles = ["-", "--", ":", "-."]
    for (corner, down), rows in wake.groups("corner", "down_us").items():
        time = wake.numbers["time_us"][rows]
        out = wake.numbers["out_v"][rows]
        idd = wake.numbers["idd_ua"][rows]
        line = dict(color=colour(corner, corners.index(corner)), ls=styles[lengths.index(down) % len(styles)], lw=1.2)
        label = "%s, %s down, back in %.1f us" % (corner, down_label(down), back(time, out, idd))
        output.plot(time, out, label=label, **line)
        supply.plot(time, idd, **line)
    for axis in (output, supply):
        axis.axvline(0, color="#888888", lw=0.8)
        axis.axvline(WAKE_MAX, color="black", ls="--", lw=0.8, label="limit, 50 us" if axis is output else None)
        grid(axis)
    output.set_title("Wake from power-down, EN rising at 0", fontsize=10)
    output.set_ylabel("OUT (V)", fontsize=9)
    output.legend(fontsize=7, loc="lower right", ncol=2)
    supply.set_ylabel("VDD current (uA)", fontsize=9)
    supply.set_xlabel("time from EN rising (us)", fontsize=9)
    finish(fig, path, [wake])


DRAW = {
    "transfer":         plot_transfer,
    "flat_field":       plot_flat_field,
    "offset_histogram": plot_offset_histogram,
    "step":             plot_step,
    "loops":            plot_loops,
    "noise":            plot_noise,
    "wake":             plot_wake,
}


# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------
def main(argv):
    if len(argv) < 2:
        sys.stderr.write("usage: plots.py RECORDS PICTURES [%s ...]\n" % " | ".join(PLOTS))
        return 2
    folder, target, names = argv[0], argv[1], argv[2:] or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        raise RecordError("no picture named %s" % ", ".join(unknown))

    # every record is read and checked before any picture is drawn
    records = {}
    for name in names:
        for record in PLOTS[name]:
            if record not in records:
                records[record] = read_record(folder, record)

    os.makedirs(target, exist_ok=True)
    for name in names:
        DRAW[name](os.path.join(target, name + ".png"), *(records[record] for record in PLOTS[name]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RecordError as error:
        sys.stderr.write("plots: %s\n" % error)
        sys.exit(1)
