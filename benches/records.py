# ----------------------------------------------------------------------
# records.py  -  record runs and their curves as CSV files
# ----------------------------------------------------------------------
import math
import os
import re
import sys

CONFIG    = "benches/records.toml"
GENERATOR = "make curves (benches/records.py)"
STEP_FROM = -2.0

# The wake transient steps by 200 ns at most, so a curve's ends may fall
# up to that far inside its window.
WAKE_FROM = -5.0
WAKE_TO   = 60.0
WAKE_EDGE = 0.25

# ----------------------------------------------------------------------
# runs: record, bench, corner
# ----------------------------------------------------------------------
# The loops stand at the corner and level of their least margin in the
# channel's sign-off run.
STEP_RUNS = [("step", "step_record", corner) for corner in ("tt", "ss", "ff")]
LOOP_RUNS = [
    ("buffer",        "buffer_loop_record", "ff"),
    ("tia",           "tia_loop_record",    "ff"),
    ("input_stage",   "input_loop_record",  "ss"),
    ("dac_reference", "dac_loop_record",    "ff"),
]
WAKE_RUNS = [("wake", "wake_record", corner) for corner in ("tt", "ss", "ff")]

# power-downs of the wake bench: name in its figures, length in us, and
# whether the bench records its curve
WAKE_DOWNS = [
    ("20n",  0.02,   False),
    ("100n", 0.1,    False),
    ("500n", 0.5,    False),
    ("2u",   2.0,    True),
    ("1m",   1000.0, True),
]


class RecordError(Exception):
    pass


def command(root, bench, corner):
    return "signoff sim %s %s --corner %s --samples 0 --out %s" % (
        CONFIG, bench, corner, "%s/%s_%s" % (root, bench, corner))


def run_folder(root, bench, corner):
    return os.path.join(root, "%s_%s" % (bench, corner), "spec", bench, corner)


# ----------------------------------------------------------------------
# one run's folder
# ----------------------------------------------------------------------
def read_table(path, columns):
    """Rows of a wrdata file with a header, as floats."""
    if not os.path.isfile(path):
        raise RecordError("%s: no such file; did the run finish?" % path)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != columns:
        raise RecordError("%s: header is not %s" % (path, " ".join(columns)))
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RecordError("%s line %d: not a number" % (path, number))
        if len(row) != len(columns) or not all(math.isfinite(x) for x in row):
            raise RecordError("%s line %d: %d finite values expected" % (path, number, len(columns)))
        rows.append(row)
    if len(rows) < 10:
        raise RecordError("%s: only %d points" % (path, len(rows)))
    return rows


def describe(folder, bench):
    """Conditions, view and printed figures of one run."""
    deck = os.path.join(folder, "run.sp")
    cells = os.path.join(folder, "cells.spice")
    log = os.path.join(folder, "run.log")
    for path in (deck, cells, log):
        if not os.path.isfile(path):
            raise RecordError("%s: no such file; did the run finish?" % path)

    with open(deck) as handle:
        first = handle.readline().strip()
    if not first.startswith("* run at "):
        raise RecordError("%s: no corner line" % deck)
    conditions = first[len("* run at "):]

    with open(cells) as handle:
        text = handle.read()
    if "* sr_mirror, extracted" in text:
        view = "extracted array"
    elif ".subckt sr_mirror" in text:
        view = "schematic"
    else:
        raise RecordError("%s: no sr_mirror" % cells)

    figures = printed(log)
    if not figures:
        raise RecordError("%s: the deck printed no figure" % log)

    source = "benches/%s.sp" % bench
    with open(source) as handle:
        title = handle.readline().strip().split(": ", 1)[-1]
    figures = ", ".join("%s = %.4g" % (name, value) for name, value in figures.items())
    return conditions, view, figures, "%s, %s" % (source, title)


def printed(log):
    """The name = value lines of a run's log, in order."""
    figures = {}
    with open(log) as handle:
        for number, line in enumerate(handle, start=1):
            match = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise RecordError("%s line %d: %s is not a number" % (log, number, match.group(1)))
    return figures


def header(name, view, lines, columns):
    out = ["# doc/records/%s, written by %s" % (name, GENERATOR),
           "# view: %s, nominal devices" % view]
    out += ["# " + line for line in lines]
    out.append(",".join(columns))
    return out


def write(path, lines, rows):
    with open(path + ".new", "w") as handle:
        handle.write("\n".join(lines + rows) + "\n")
    os.replace(path + ".new", path)
    print("records: wrote %s (%d rows)" % (path, len(rows)))


def corner_run(root, bench, corner, notes, views):
    """Folder and deck title of one corner's run; its command, conditions and view noted."""
    folder = run_folder(root, bench, corner)
    conditions, view, figures, title = describe(folder, bench)
    views.append(view)
    notes.append("%s: %s" % (corner, command(root, bench, corner)))
    notes.append("%s: run at %s, %s" % (corner, conditions, figures))
    return folder, title


def one_view(views):
    if len(set(views)) != 1:
        raise RecordError("runs mix views: %s" % ", ".join(sorted(set(views))))
    return views[0]


# ----------------------------------------------------------------------
# step record
# ----------------------------------------------------------------------
def step_record(root, target):
    notes, rows, views = [], [], []
    for _, bench, corner in STEP_RUNS:
        folder, title = corner_run(root, bench, corner, notes, views)
        table = read_table(os.path.join(folder, "step.txt"), ["time", "step_time_us", "v(out)"])
        for _, time_us, out_v in table:
            if time_us >= STEP_FROM:
                rows.append("%s,%.4f,%.6f" % (corner, time_us, out_v))
    notes.insert(0, "deck %s" % title)
    notes.insert(1, "time_us from the start of the 200 ns pixel edges, OUT into 2 pF")
    lines = header("step.csv", one_view(views), notes, ["corner", "time_us", "out_v"])
    write(os.path.join(target, "step.csv"), lines, rows)


# ----------------------------------------------------------------------
# loop records
# ----------------------------------------------------------------------
def unwrap(phases):
    out = [phases[0]]
    for phase in phases[1:]:
        step = phase - out[-1]
        out.append(out[-1] + step - 360.0*round(step/360.0))
    return out


def anchor(gains, phases):
    """Shift by whole turns so the last unity crossing lies in (-360, 0]."""
    crossing = None
    for i in range(len(gains) - 1):
        if gains[i] >= 0.0 > gains[i + 1]:
            crossing = i
    if crossing is None:
        raise RecordError("the loop gain never falls through 0 dB")
    turns = math.ceil(phases[crossing]/360.0)
    return [phase - 360.0*turns for phase in phases]


def loop_record(root, target):
    notes, rows, views = [], [], []
    for loop, bench, corner in LOOP_RUNS:
        folder = run_folder(root, bench, corner)
        conditions, view, figures, title = describe(folder, bench)
        views.append(view)
        notes.append("%s: deck %s" % (loop, title))
        notes.append("%s: %s" % (loop, command(root, bench, corner)))
        notes.append("%s: run at %s, %s" % (loop, conditions, figures))
        table = read_table(os.path.join(folder, "loop.txt"), ["frequency", "loop_curve_db", "loop_phase"])
        frequencies = [row[0] for row in table]
        gains = [row[1] for row in table]
        try:
            phases = anchor(gains, unwrap([row[2] for row in table]))
        except RecordError as error:
            raise RecordError("%s: %s" % (folder, error))
        for frequency, gain, phase in zip(frequencies, gains, phases):
            rows.append("%s,%s,%.6e,%.4f,%.3f" % (loop, corner, frequency, gain, phase))
    notes.insert(0, "phase_deg unwrapped, with the last unity crossing between -360 and 0 deg (margin = 180 + phase there)")
    lines = header("loops.csv", one_view(views), notes,
                   ["loop", "corner", "frequency_hz", "gain_db", "phase_deg"])
    write(os.path.join(target, "loops.csv"), lines, rows)


# ----------------------------------------------------------------------
# wake record
# ----------------------------------------------------------------------
def wake_figures(log):
    """Wake time of each power-down, or None where the channel did not come back."""
    figures = printed(log)
    with open(log) as handle:
        dead = re.findall(r"^wake_dead: after (\S+) of power-down", handle.read(), re.MULTILINE)
    wakes = {}
    for down, _, _ in WAKE_DOWNS:
        name = "wake_%s_us" % down
        if name in figures and down in dead:
            raise RecordError("%s: %s printed with a wake_dead line for %s" % (log, name, down))
        if down in dead:
            wakes[down] = None
        elif name not in figures:
            raise RecordError("%s: neither %s nor a wake_dead line for %s" % (log, name, down))
        elif not math.isfinite(figures[name]) or figures[name] < 0:
            raise RecordError("%s: %s = %g is not a time" % (log, name, figures[name]))
        else:
            wakes[down] = figures[name]
    return wakes


def wake_curve(path):
    table = read_table(path, ["time_us", "out_v", "idd_ua"])
    times = [row[0] for row in table]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RecordError("%s: time_us does not rise" % path)
    if times[0] > WAKE_FROM + WAKE_EDGE or times[-1] < WAKE_TO - WAKE_EDGE:
        raise RecordError("%s: runs from %.3f to %.3f us, not %g to %g us" % (
            path, times[0], times[-1], WAKE_FROM, WAKE_TO))
    return table


def wake_record(root, target):
    notes, rows, views = [], [], []
    for _, bench, corner in WAKE_RUNS:
        folder, title = corner_run(root, bench, corner, notes, views)
        wakes = wake_figures(os.path.join(folder, "run.log"))
        for down, _, _ in WAKE_DOWNS:
            if wakes[down] is None:
                notes.append("%s: wake_dead, after %s of power-down the channel did not come back" % (corner, down))
        for down, length_us, curve in WAKE_DOWNS:
            if not curve:
                continue
            path = os.path.join(folder, "wake_%s.txt" % down)
            written = None
            for time_us, out_v, idd_ua in wake_curve(path):
                if WAKE_FROM <= time_us <= WAKE_TO:
                    if written is not None and round(time_us, 6) <= written:
                        raise RecordError("%s: two points within 1 ps at %.6f us" % (path, time_us))
                    written = round(time_us, 6)
                    rows.append("%s,%g,%.6f,%.6f,%.4f" % (corner, length_us, time_us, out_v, idd_ua))
    notes.insert(0, "deck %s" % title)
    notes.insert(1, "down_us how long EN was low, time_us from the end of its 10 ns rising edge, "
                    "OUT into 2 pF, idd_ua drawn from VDD")
    notes.insert(2, "wake_*_us from EN rising until OUT is within 4.8 mV of its level before EN fell "
                    "and the VDD current within 5 % of its value then")
    lines = header("wake.csv", one_view(views), notes, ["corner", "down_us", "time_us", "out_v", "idd_ua"])
    write(os.path.join(target, "wake.csv"), lines, rows)


# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------
COLLECT = {
    "step":  (STEP_RUNS, step_record),
    "loops": (LOOP_RUNS, loop_record),
    "wake":  (WAKE_RUNS, wake_record),
}
USAGE = "usage: records.py commands ROOT | records.py write ROOT TARGET [%s ...]" % " | ".join(COLLECT)


def main(argv):
    if len(argv) == 2 and argv[0] == "commands":
        for runs, _ in COLLECT.values():
            for _, bench, corner in runs:
                print(command(argv[1], bench, corner))
        return 0
    if len(argv) >= 3 and argv[0] == "write":
        names = argv[3:] or list(COLLECT)
        unknown = [name for name in names if name not in COLLECT]
        if unknown:
            raise RecordError("no record named %s" % ", ".join(unknown))
        if not os.path.isdir(argv[2]):
            raise RecordError("%s: no such folder" % argv[2])
        for name in names:
            COLLECT[name][1](argv[1], argv[2])
        return 0
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RecordError as error:
        print("records: %s" % error, file=sys.stderr)
        sys.exit(1)
