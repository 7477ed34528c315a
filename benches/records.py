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

    figures = {}
    with open(log) as handle:
        for line in handle:
            match = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
            if match:
                figures[match.group(1)] = "%s = %.4g" % (match.group(1), float(match.group(2)))
    if not figures:
        raise RecordError("%s: the deck printed no figure" % log)

    source = "benches/%s.sp" % bench
    with open(source) as handle:
        title = handle.readline().strip().split(": ", 1)[-1]
    return conditions, view, ", ".join(figures.values()), "%s, %s" % (source, title)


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
        folder = run_folder(root, bench, corner)
        conditions, view, figures, title = describe(folder, bench)
        views.append(view)
        notes.append("%s: %s" % (corner, command(root, bench, corner)))
        notes.append("%s: run at %s, %s" % (corner, conditions, figures))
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
# command line
# ----------------------------------------------------------------------
USAGE = "usage: records.py commands ROOT | records.py write ROOT TARGET"


def main(argv):
    if len(argv) == 2 and argv[0] == "commands":
        for _, bench, corner in STEP_RUNS + LOOP_RUNS:
            print(command(argv[1], bench, corner))
        return 0
    if len(argv) == 3 and argv[0] == "write":
        if not os.path.isdir(argv[2]):
            raise RecordError("%s: no such folder" % argv[2])
        step_record(argv[1], argv[2])
        loop_record(argv[1], argv[2])
        return 0
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RecordError as error:
        print("records: %s" % error, file=sys.stderr)
        sys.exit(1)
