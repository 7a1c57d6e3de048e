#!/usr/bin/env python3
import argparse
import itertools
import json
import math
import multiprocessing
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
KIT_SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
KIT_SCHEMATICS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LIBERTY = {
    "tt": KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
}
LIMITS = ROOT / "signoff/flatch.limits.toml"
EXTRACTED = ROOT / "build/extracted"
BENCHES = ROOT / "benches"
GRID_NM = 5
STEP_CHECK = "1p"
NGSPICE_RUNS = 200000  # a study that needs more runs than this stops


class StudyError(Exception):
    pass


# CORNERS
def corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise StudyError(f"{path}: {problem}")
    found = {}
    for corner in table.get("corner", []):
        try:
            name = corner["name"]
            if name in found:
                raise StudyError(f"{path}: corner {name} is given twice")
            found[name] = {"process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
        except (KeyError, TypeError, ValueError) as problem:
            raise StudyError(f"{path}: corner {corner.get('name', '?')}: {problem}")
    for name in ("tt", "ss"):
        if name not in found:
            raise StudyError(f"{path}: corner {name} is missing")
    return found


# DECKS
# A deck runs at tt as written, and the corner's model section, temperature and supply replace those lines.
CORNER_LINES = {
    "lib": re.compile(r"^\.lib\s+cornerMOSlv\.lib\s+mos_\w+\s*$", re.MULTILINE | re.IGNORECASE),
    "temp": re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE | re.IGNORECASE),
    "supply": re.compile(r"^\.param\s+supply\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE),
}
TRAN = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


def deck_for(text, corner, params=None, step=None):
    replacements = {
        "lib": f".lib cornerMOSlv.lib mos_{corner['process']}",
        "temp": f".temp {corner['temp']:g}",
        "supply": f".param supply={corner['vdd']:g}",
    }
    for key, pattern in CORNER_LINES.items():
        if len(pattern.findall(text)) != 1:
            raise StudyError(f"deck: needs exactly one {key} line")
        text = pattern.sub(replacements[key], text)
    for name, value in (params or {}).items():
        line = re.compile(rf"^\.param\s+{name}\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
        if len(line.findall(text)) != 1:
            raise StudyError(f"deck: needs exactly one .param {name} line")
        text = line.sub(f".param {name}={value}", text)
    if step is not None:
        tran = TRAN.findall(text)
        if len(tran) != 1:
            raise StudyError("deck: needs exactly one .tran line with a maximum step")
        text = TRAN.sub(lambda match: f".tran {step} {match.group(2)} {match.group(3)} {step}", text)
    return text


# SUBCIRCUITS
def sized(path, sizes=None, name=None):
    """The cell's schematic as a subcircuit of kit model calls, with the named devices resized (nm)."""
    sizes = dict(sizes or {})
    lines = []
    subckt = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1]
            if name:
                line = " ".join([words[0], name] + words[2:])
        elif words and words[0][0] in "Mm":
            device = words[0]
            if device in sizes:
                width = sizes.pop(device)
                if width % GRID_NM or width <= 0:
                    raise StudyError(f"{path}: {device}: {width} nm is off the {GRID_NM} nm grid")
                if not re.search(r"\bw=\S+", line):
                    raise StudyError(f"{path}: {device}: no w=")
                line = re.sub(r"\bw=\S+", f"w={width}n", line)
            line = "X" + line.lstrip()
        lines.append(line)
    if subckt is None:
        raise StudyError(f"{path}: no .subckt")
    if sizes:
        raise StudyError(f"{path}: no device {', '.join(sorted(sizes))}")
    return "\n".join(lines) + "\n"


def kit_schematic(cell):
    text = KIT_SCHEMATICS.read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise StudyError(f"{KIT_SCHEMATICS}: no subcircuit {cell}")
    return match.group(0) + "\n"


def kit_extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.exists():
        raise StudyError(f"{path}: missing; make extract-kit writes it with signoff extract")
    return path.read_text()


def widths(path, devices=None):
    """Device widths in nm from a schematic."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Mm":
            match = re.search(r"\bw=([0-9.]+)(n|u)", line)
            if not match:
                raise StudyError(f"{path}: {words[0]}: no w=")
            value = float(match.group(1)) * (1000 if match.group(2) == "u" else 1)
            found[words[0]] = int(round(value))
    return {device: found[device] for device in devices} if devices else found


# NGSPICE
MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.MULTILINE)
FLOAT = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def measures(output, names):
    found = {}
    for name, value in MEASURE.findall(output):
        if name not in names:
            continue
        if name in found:
            raise StudyError(f"ngspice: {name} printed twice")
        if not FLOAT.match(value):
            raise StudyError(f"ngspice: {name} = {value} is not a number")
        found[name] = float(value)
    missing = sorted(set(names) - set(found))
    if missing:
        raise StudyError(f"ngspice: no value for {', '.join(missing)}")
    return found


def spiceinit():
    return "set num_threads=1\n" + KIT_SPICEINIT.read_text()


WORKER = {"folder": None}


def start_worker(base, counter):
    with counter.get_lock():
        counter.value += 1
        index = counter.value
    WORKER["folder"] = Path(base) / f"worker{index}"
    WORKER["folder"].mkdir(parents=True, exist_ok=True)


def simulate(job):
    """One ngspice run in this worker's folder: (deck text, subcircuit text, names) to measures."""
    deck, subcircuits, names = job
    folder = WORKER["folder"]
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "dut.sp").write_text(subcircuits)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    except OSError as problem:
        raise StudyError(f"ngspice: {problem}")
    output = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(output)
    if run.returncode:
        raise StudyError(f"ngspice exited {run.returncode} in {folder}")
    for line in output.splitlines():
        if re.match(r"^\s*error\b", line, re.IGNORECASE):
            raise StudyError(f"ngspice: {line.strip()} in {folder}")
    return measures(output, names)


class Pool:
    def __init__(self, base, jobs):
        self.base = Path(base)
        self.jobs = jobs
        self.runs = 0

    def map(self, jobs):
        jobs = list(jobs)
        self.runs += len(jobs)
        if self.runs > NGSPICE_RUNS:
            raise StudyError(f"{self.runs} ngspice runs, above the limit of {NGSPICE_RUNS}")
        counter = multiprocessing.Value("i", 0)
        with multiprocessing.Pool(min(self.jobs, len(jobs)) or 1, start_worker, (self.base, counter)) as pool:
            return pool.map(simulate, jobs, chunksize=1)


# FIGURES
def spread(events):
    """Largest less smallest over the mean, in percent."""
    values = list(events.values())
    if len(values) < 2 or min(values) <= 0:
        raise StudyError(f"spread: needs two or more positive delays, got {events}")
    return 100 * (max(values) - min(values)) / (sum(values) / len(values))


def ratios(request_rise, request_fall, data_rise, data_fall):
    for value in (request_rise, request_fall, data_rise, data_fall):
        if value <= 0:
            raise StudyError(f"ratio: delay {value} is not positive")
    slowest = max(data_rise, data_fall)
    return {"ratio_rise": request_rise / slowest, "ratio_fall": request_fall / slowest}


def least(candidates, key):
    """The candidate with the least key, the first of equals, so ties go to the earlier point."""
    candidates = list(candidates)
    if not candidates:
        raise StudyError("no candidate to choose from")
    return min(candidates, key=key)


def snap(nm):
    return int(GRID_NM * math.ceil(nm / GRID_NM - 1e-9))


# LIBERTY
def liberty_tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL).replace("\\\n", " ")
    for match in re.finditer(r'"[^"]*"|[(){};:,]|[^\s(){};:,"]+', text):
        yield match.group(0)


def liberty_groups(text):
    """Nested groups as (kind, arguments, attributes, children)."""
    tokens = list(liberty_tokens(text))
    position = 0

    def group(kind, arguments):
        nonlocal position
        attributes, children = {}, []
        while position < len(tokens) and tokens[position] != "}":
            name = tokens[position]
            position += 1
            if position >= len(tokens):
                raise StudyError(f"liberty: unexpected end after {name}")
            if tokens[position] == ":":
                attributes[name] = tokens[position + 1].strip('"')
                position += 2
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
            elif tokens[position] == "(":
                values = []
                position += 1
                while position < len(tokens) and tokens[position] != ")":
                    if tokens[position] != ",":
                        values.append(tokens[position].strip('"'))
                    position += 1
                position += 1
                if position < len(tokens) and tokens[position] == "{":
                    position += 1
                    children.append(group(name, values))
                    if position >= len(tokens) or tokens[position] != "}":
                        raise StudyError(f"liberty: group {name} is not closed")
                    position += 1
                else:
                    attributes.setdefault(name, values)
                    if position < len(tokens) and tokens[position] == ";":
                        position += 1
            else:
                raise StudyError(f"liberty: cannot read {name} {tokens[position]}")
        return (kind, arguments, attributes, children)

    root = group("file", [])
    if position != len(tokens):
        raise StudyError("liberty: unbalanced braces")
    return root


def liberty_cell(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise StudyError(f"{path}: {problem}")
    start = re.search(rf'^\s*cell\s*\(\s*"?{cell}"?\s*\)\s*{{', text, re.MULTILINE)
    if not start:
        raise StudyError(f"{path}: no cell {cell}")
    depth, index = 0, start.end() - 1
    for index in range(start.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            break
    if depth:
        raise StudyError(f"{path}: cell {cell} is not closed")
    root = liberty_groups(text[start.start():index + 1])
    return root[3][0]


def children(group, kind):
    return [child for child in group[3] if child[0] == kind]


def table(group):
    try:
        index_1 = [float(value) for value in group[2]["index_1"][0].split(",")]
        index_2 = [float(value) for value in group[2]["index_2"][0].split(",")]
        rows = [[float(value) for value in row.split(",")] for row in group[2]["values"]]
    except (KeyError, ValueError, IndexError) as problem:
        raise StudyError(f"liberty: table {group[1]}: {problem}")
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise StudyError(f"liberty: table {group[1]} does not match its indices")
    return index_1, index_2, rows


def interpolate(index_1, index_2, rows, slew, load):
    """Bilinear in the table, straight lines beyond its edges as timing tools extend them."""

    def bracket(axis, value):
        for lower in range(len(axis) - 2):
            if value < axis[lower + 1]:
                return lower
        return len(axis) - 2

    i, j = bracket(index_1, slew), bracket(index_2, load)
    u = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def liberty_arc(cell_group, output, related, when, kind):
    """The table of one arc, found by its output pin, related pin, when condition and cell_rise or cell_fall."""
    found = []
    for pin in children(cell_group, "pin"):
        if pin[1] != [output]:
            continue
        for timing in children(pin, "timing"):
            if timing[2].get("related_pin") == related and timing[2].get("when") == when:
                found += children(timing, kind)
    if len(found) != 1:
        raise StudyError(f"liberty: {len(found)} tables for {related} to {output} when {when} ({kind})")
    return table(found[0])


def liberty_capacitance(cell_group, pin_name):
    for pin in children(cell_group, "pin"):
        if pin[1] == [pin_name] and "capacitance" in pin[2]:
            return float(pin[2]["capacitance"])
    raise StudyError(f"liberty: no capacitance on pin {pin_name}")


# CONTROLLER STUDY
# Each loop event has its own devices, so the knobs size those devices and the two input inverters.
XNOR = ROOT / "cells/fl_xnor2_1.spice"
CONTROLLER_KNOBS = {
    "event_a_rise": {"MN2": 1.0, "MN3": 1.0},  # A rising, B low: pull-down on A and B_N
    "event_b_rise": {"MP3": 1.0, "MP4": 1.0},  # B rising, A high: pull-up on B_N and A_N
    "event_a_fall": {"MN4": 1.0, "MN5": 1.0},  # A falling, B high: pull-down on A_N and B
    "event_b_fall": {"MP2": 1.0, "MP5": 1.0},  # B falling, A low: pull-up on A and B
    "inverter_a": {"MN0": 1.0, "MP0": 1.5},
    "inverter_b": {"MN1": 1.0, "MP1": 1.5},
}
# Widths stop short of the full band, as for the latch: with 0.77 um input inverters the generator drew the
# controller at 11 sites, and with 0.74 um at 8.
CONTROLLER_SWEEP = {
    "event_a_rise": [300, 370],
    "event_b_rise": [1120, 1200, 1280],
    "event_a_fall": [550, 600, 650, 700, 740],
    "event_b_fall": [560, 740, 900, 1120],
    "inverter_a": [550, 640, 700, 740],
    "inverter_b": [550, 640, 700, 740],
}
EVENTS = ["xnor_a_rise", "xnor_b_rise", "xnor_a_fall", "xnor_b_fall"]
CONTROLLER_WRAPPER = {
    "ours": ".subckt controller A B Y VDD VSS\nX0 A B Y VDD VSS fl_xnor2_1\n.ends controller\n",
    "kit": ".subckt controller A B Y VDD VSS\nX0 Y A B VDD VSS sg13g2_xnor2_1\n.ends controller\n",
}
SLEWS = ["slew_a_rise", "slew_b_rise", "slew_a_fall", "slew_b_fall"]
# Event, related pin, when, table, and whether the path is one stage in a static XNOR.
KIT_EVENT_ARCS = {
    "xnor_a_rise": ("A", "!B", "cell_fall", "slew_a_rise", True),
    "xnor_b_rise": ("B", "A", "cell_rise", "slew_b_rise", False),
    "xnor_a_fall": ("A", "B", "cell_fall", "slew_a_fall", False),
    "xnor_b_fall": ("B", "!A", "cell_rise", "slew_b_fall", True),
}
WIRE_FF = 1.0  # wire on the controller's output, beside fl_buf_2's input
BUFFER_LOAD = f".subckt bench_load Y VDD VSS\nX0 unused Y VDD VSS sg13g2_buf_2\nC0 Y 0 {WIRE_FF:g}f\n.ends bench_load\n"
SENSITIVITY = 1.5  # each event's devices are widened by this much in the sensitivity check
EVENT_OF_KNOB = {"event_a_rise": "xnor_a_rise", "event_b_rise": "xnor_b_rise", "event_a_fall": "xnor_a_fall", "event_b_fall": "xnor_b_fall"}


def capacitor_load(farads):
    return f".subckt bench_load Y VDD VSS\nC0 Y 0 {farads:.4e}\n.ends bench_load\n"


def devices(knobs, point):
    sizes = {}
    for knob, width in point.items():
        for device, scale in knobs[knob].items():
            sizes[device] = snap(width * scale)
    return sizes


def common_cells():
    return sized(ROOT / "cells/fl_inv_1.spice") + kit_schematic("sg13g2_buf_2")


def controller_job(corner, subcircuit, wrapper, load=BUFFER_LOAD):
    text = deck_for((BENCHES / "controller.sp").read_text(), corner)
    return text, common_cells() + subcircuit + wrapper + load, EVENTS + SLEWS + ["load_charge"]


def load_farads(values, vdd):
    """The load's charge over the swing while Y rises."""
    if values["load_charge"] <= 0:
        raise StudyError(f"load: charge {values['load_charge']} is not positive")
    return values["load_charge"] / vdd


def sensitivity(base, widened, own):
    """Whether widening one event's devices speeds up that event more than any other."""
    gains = {event: base[event] - widened[event] for event in EVENTS}
    return gains[own] > 0 and all(gains[own] > gains[event] for event in EVENTS if event != own)


def controller_figures(values):
    events = {name: values[name] for name in EVENTS}
    return {**events, "xnor_skew_pct": spread(events)}


def grid(pool, table_of_corners, schematic, knobs, sweep, job, figures):
    """Every sizing of the sweep at tt and ss, as rows of the point and its figures at each corner."""
    points = [dict(zip(sweep, combination)) for combination in itertools.product(*sweep.values())]
    jobs = []
    for point in points:
        subcircuit = sized(schematic, devices(knobs, point))
        jobs += [job(table_of_corners[corner], subcircuit) for corner in ("tt", "ss")]
    results = pool.map(jobs)
    return [{"point": point, "tt": figures(results[2 * index], table_of_corners["tt"]),
             "ss": figures(results[2 * index + 1], table_of_corners["ss"])} for index, point in enumerate(points)]


def controller_sweep(pool, table_of_corners):
    rows = grid(pool, table_of_corners, XNOR, CONTROLLER_KNOBS, CONTROLLER_SWEEP,
                lambda corner, subcircuit: controller_job(corner, subcircuit, CONTROLLER_WRAPPER["ours"]),
                lambda values, corner: controller_figures(values))
    best = least(rows, lambda row: (round(max(row["tt"]["xnor_skew_pct"], row["ss"]["xnor_skew_pct"]), 3), sum(row["point"].values())))
    return rows, best


def kit_controller_check(values, liberty_path, load_pf, tolerance, cell="sg13g2_xnor2_1"):
    """The kit's XNOR in this bench against its own Liberty, at the measured slews and the bench's load."""
    cell = liberty_cell(liberty_path, cell)
    rows = {}
    for event, (related, when, kind, slew, one_stage) in KIT_EVENT_ARCS.items():
        index_1, index_2, table_rows = liberty_arc(cell, "Y", related, when, kind)
        expected = interpolate(index_1, index_2, table_rows, values[slew] * 1e9, load_pf) * 1e-9
        measured = values[event]
        rows[event] = {"measured": measured, "liberty": expected, "one_stage": one_stage,
                       "agrees": abs(measured - expected) <= tolerance * expected}
    slowest_one = max(row["measured"] for row in rows.values() if row["one_stage"])
    fastest_two = min(row["measured"] for row in rows.values() if not row["one_stage"])
    return rows, slowest_one < fastest_two


# LATCH STUDY
LATCH = ROOT / "cells/fl_dlhq_1.spice"
LATCH_KNOBS = {
    "input_n": {"MN1": 1.0, "MN2": 1.0},
    "input_p": {"MP1": 1.0, "MP2": 1.0},
    "output_n": {"MN5": 1.0},
    "output_p": {"MP5": 1.0},
    "en_inverter": {"MN0": 1.0, "MP0": 1.5},
}
# Widths stop short of the full band, because a device as wide as its band has one place in it, and the
# generator drew the latch with 0.77 and 1.43 um devices at 13 sites against 9 for these.
LATCH_SWEEP = {
    "input_n": [640, 700, 740],
    "input_p": [1120, 1200, 1280],
    "output_n": [640, 700, 740],
    "output_p": [640, 740, 840, 1120],
    "en_inverter": [370, 420, 550],
}
LATCH_WRAPPER = {
    "ours": ".subckt latch D EN Q VDD VSS\nX0 D EN Q VDD VSS fl_dlhq_1\n.ends latch\n",
    "kit": ".subckt kit_latch D EN Q VDD VSS\nX0 Q D EN VDD VSS sg13g2_dlhq_1\n.ends kit_latch\n",
}
LATCH_NAMES = [f"{who}_{figure}" for who in ("latch", "kit") for figure in
               ("dq_rise", "dq_fall", "enq_rise", "enq_fall", "held_low", "held_high")]
HOLD_NAMES = ["en_fall_1", "en_fall_2", "d_rise", "d_fall", "q_peak_rise", "q_dip_fall"]
HOLD_BRACKET = (-300e-12, 300e-12)
HOLD_STEPS = 10
HOLD_GLITCH = 0.1  # of the supply, the most that Q may move after EN falls
LATCH_AIM = 0.6


def latch_job(corner, subcircuit, step=None):
    text = deck_for((BENCHES / "latch.sp").read_text(), corner, step=step)
    cells = common_cells() + subcircuit + LATCH_WRAPPER["ours"] + kit_extracted("sg13g2_dlhq_1") + LATCH_WRAPPER["kit"]
    return text, cells, LATCH_NAMES


def latch_figures(values, vdd):
    for who in ("latch", "kit"):
        if values[f"{who}_held_low"] > HOLD_GLITCH * vdd or values[f"{who}_held_high"] < (1 - HOLD_GLITCH) * vdd:
            raise StudyError(f"{who}: Q does not hold while EN is low")
    figures = {name: values[name] for name in LATCH_NAMES if "held" not in name}
    figures["vs_kit"] = max(values["latch_dq_rise"] / values["kit_dq_rise"], values["latch_dq_fall"] / values["kit_dq_fall"])
    return figures


def latch_sweep(pool, table_of_corners):
    rows = grid(pool, table_of_corners, LATCH, LATCH_KNOBS, LATCH_SWEEP, latch_job,
                lambda values, corner: latch_figures(values, corner["vdd"]))
    for row in rows:
        row["width_nm"] = sum(widths_of(LATCH, devices(LATCH_KNOBS, row["point"])).values())
    return rows


def widths_of(path, sizes):
    found = widths(path)
    found.update(sizes)
    return found


def hold_passes(values, vdd):
    """Whether Q kept its old value after each EN fall: (rising D, falling D)."""
    return values["q_peak_rise"] <= HOLD_GLITCH * vdd, values["q_dip_fall"] >= (1 - HOLD_GLITCH) * vdd


def hold_search(pool, corner, subcircuit, steps=HOLD_STEPS):
    """Bisection of both D edges at once; a bracket's failing end takes D, its passing end keeps Q."""
    deck = (BENCHES / "latch_hold.sp").read_text()
    cells = common_cells() + subcircuit + LATCH_WRAPPER["ours"]

    def run(rise, fall):
        text = deck_for(deck, corner, {"offset_rise": f"{rise:.4e}", "offset_fall": f"{fall:.4e}"})
        return pool.map([(text, cells, HOLD_NAMES)])[0]

    low, high = HOLD_BRACKET
    ends = run(low, low), run(high, high)
    if any(hold_passes(ends[0], corner["vdd"])) or not all(hold_passes(ends[1], corner["vdd"])):
        raise StudyError(f"hold: the bracket {low:g} to {high:g} s does not hold the edge")
    brackets = [[low, high], [low, high]]
    passing = [ends[1], ends[1]]
    for _ in range(steps):
        middle = [sum(bracket) / 2 for bracket in brackets]
        values = run(*middle)
        for edge, passed in enumerate(hold_passes(values, corner["vdd"])):
            brackets[edge][1 if passed else 0] = middle[edge]
            if passed:
                passing[edge] = values
    return {"hold_rise": passing[0]["d_rise"] - passing[0]["en_fall_1"],
            "hold_fall": passing[1]["d_fall"] - passing[1]["en_fall_2"],
            "bracket": max(bracket[1] - bracket[0] for bracket in brackets)}


def hold_slack(figures, hold):
    """Least EN to Q less the larger hold: back-to-back latches with equal controller events and no logic."""
    return min(figures["latch_enq_rise"], figures["latch_enq_fall"]) - max(hold["hold_rise"], hold["hold_fall"])


def latch_choice(pool, table_of_corners, rows, candidates=10):
    """Least total width at or under the aim at both corners with a positive hold slack; else the fastest."""
    meeting = sorted((row for row in rows if max(row["tt"]["vs_kit"], row["ss"]["vs_kit"]) <= LATCH_AIM),
                     key=lambda row: row["width_nm"])
    if not meeting:
        meeting = sorted(rows, key=lambda row: max(row["tt"]["vs_kit"], row["ss"]["vs_kit"]))
    for row in meeting[:candidates]:
        subcircuit = sized(LATCH, devices(LATCH_KNOBS, row["point"]))
        for corner in ("tt", "ss"):
            row[corner]["hold"] = hold_search(pool, table_of_corners[corner], subcircuit)
            row[corner]["hold_slack"] = hold_slack(row[corner], row[corner]["hold"])
        if min(row["tt"]["hold_slack"], row["ss"]["hold_slack"]) > 0:
            return row
    raise StudyError(f"latch: none of the first {candidates} candidates has a positive hold slack")


# MATCHED DELAY STUDY
DELAY = ROOT / "cells/fl_dly4_1.spice"
DELAY_KNOBS = {
    "inverter_n": {"MN0": 1.0, "MN3": 1.0},
    "inverter_p": {"MP0": 1.0, "MP3": 1.0},
    "stack_n": {"MN1": 1.0, "MN2": 1.0, "MN4": 1.0, "MN5": 1.0},
    "stack_p": {"MP1": 1.0, "MP2": 1.0, "MP4": 1.0, "MP5": 1.0},
}
# The inverters may fold into two fingers. With single fingers the ratios stop at 1.25, because the data
# path's inverters are 0.74 um wide.
DELAY_SWEEP = {
    "inverter_n": [740, 900, 1100, 1480],
    "inverter_p": [740, 900, 1120, 1500],
    "stack_n": [370, 450, 550],
    "stack_p": [900, 1120, 1280],
}
DELAY_NAMES = ["request_rise", "request_fall", "data_rise", "data_fall", "request_en_rise", "request_en_fall",
               "data_en_rise", "data_en_fall", "latch_rise", "latch_fall", "dly4_rise", "dly4_fall",
               "kit_request_rise", "kit_request_fall", "kit_dly4_rise", "kit_dly4_fall"]
RATIOS = ["ratio_rise", "ratio_fall", "ratio_en_rise", "ratio_en_fall"]
DELAY_WRAPPER = (".subckt dly4 A X VDD VSS\nX0 A X VDD VSS fl_dly4_1\n.ends dly4\n"
                 ".subckt kit_dly4 A X VDD VSS\nX0 X A VDD VSS sg13g2_dlygate4sd3_1\n.ends kit_dly4\n")
RATIO_AIM = (1.10, 1.25)


def delay_job(corner, subcircuit):
    text = deck_for((BENCHES / "dly4.sp").read_text(), corner)
    cells = (common_cells() + sized(LATCH) + LATCH_WRAPPER["ours"] + sized(XNOR) + CONTROLLER_WRAPPER["ours"]
             + subcircuit + kit_extracted("sg13g2_dlygate4sd3_1") + DELAY_WRAPPER)
    return text, cells, DELAY_NAMES


def delay_figures(values):
    """Ratios for a launch by D through open latches and for a launch by EN rising, and the kit's delay cell's."""
    by_enable = ratios(values["request_en_rise"], values["request_en_fall"], values["data_en_rise"], values["data_en_fall"])
    kit = ratios(values["kit_request_rise"], values["kit_request_fall"], values["data_rise"], values["data_fall"])
    return {**values, **ratios(values["request_rise"], values["request_fall"], values["data_rise"], values["data_fall"]),
            "ratio_en_rise": by_enable["ratio_rise"], "ratio_en_fall": by_enable["ratio_fall"],
            "kit_ratio_rise": kit["ratio_rise"], "kit_ratio_fall": kit["ratio_fall"]}


def aim_distance(row):
    """How far the worst ratio of both launches, both edges and both corners lies from the middle of the aim."""
    middle = sum(RATIO_AIM) / 2
    return max(abs(row[corner][ratio] - middle) for corner in ("tt", "ss") for ratio in RATIOS)


def delay_sweep(pool, table_of_corners):
    rows = grid(pool, table_of_corners, DELAY, DELAY_KNOBS, DELAY_SWEEP, delay_job, lambda values, corner: delay_figures(values))
    best = least(rows, lambda row: (round(aim_distance(row), 4), sum(row["point"].values())))
    return rows, best


# SPECIFICATION LIMITS ON THE SCHEMATIC
SPEC_KEYS = {"name", "figure", "min", "max", "unit", "about", "stretch", "samples", "corners", "reason", "statistic", "at",
             "cell", "out_of_reach"}
def spec_limits(path=LIMITS):
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise StudyError(f"{path}: {problem}")
    found = {}
    for row in rows:
        unknown = set(row) - SPEC_KEYS
        if unknown:
            raise StudyError(f"{path}: spec row {row.get('name', '?')}: unknown key {', '.join(sorted(unknown))}")
        if row.get("stretch"):
            continue
        figure = row.get("figure", "").removeprefix("mousetrap.")
        if figure in ("xnor_skew_pct", "ratio_rise", "ratio_fall"):
            if figure in found:
                raise StudyError(f"{path}: two rows for {figure}")
            if "corners" in row:
                raise StudyError(f"{path}: spec row {row.get('name', '?')} names its corners, and the studies hold every row at tt and ss")
            if row.get("min") is None and row.get("max") is None:
                raise StudyError(f"{path}: spec row {row.get('name', '?')} has no limit")
            found[figure] = (row.get("min"), row.get("max"))
    for figure in ("xnor_skew_pct", "ratio_rise", "ratio_fall"):
        if figure not in found:
            raise StudyError(f"{path}: no row for {figure}")
    return found


def misses(figures, limits):
    """The figures outside their limits, as text."""
    found = []
    for figure, (low, high) in limits.items():
        if figure not in figures:
            raise StudyError(f"no figure {figure}")
        value = figures[figure]
        if (low is not None and value < low) or (high is not None and value > high):
            found.append(f"{figure} = {value:.4g} outside {low} to {high}")
    return found


# REPORTS
def ps(value):
    return f"{value * 1e12:.1f}"


def sweep_report(name, knobs, sweep, best, runs, extra):
    lines = [f"# {name} sweep", "", f"Written by `benches/study.py sweep {name}`, {runs} ngspice runs.", "",
             "| Knob | Devices | Swept (nm) | Chosen (nm) |", "|---|---|---|---|"]
    for knob, values in sweep.items():
        members = ", ".join(f"{device}" + (f" x{scale:g}" if scale != 1 else "") for device, scale in knobs[knob].items())
        lines.append(f"| {knob} | {members} | {', '.join(map(str, values))} | {best['point'][knob]} |")
    lines += ["", "| Figure | tt | ss |", "|---|---|---|"]
    for figure in extra:
        tt, ss = best["tt"][figure], best["ss"][figure]
        format_value = (lambda value: f"{value:.3f}") if "ratio" in figure or "pct" in figure or "vs" in figure else ps
        lines.append(f"| {figure} | {format_value(tt)} | {format_value(ss)} |")
    return "\n".join(lines) + "\n"


def run_sweep(name, jobs, out):
    table_of_corners = corners()
    pool = Pool(out / "run", jobs)
    if name == "controller":
        rows, best = controller_sweep(pool, table_of_corners)
        report = sweep_report(name, CONTROLLER_KNOBS, CONTROLLER_SWEEP, best, pool.runs, EVENTS + ["xnor_skew_pct"])
    elif name == "latch":
        rows = latch_sweep(pool, table_of_corners)
        best = latch_choice(pool, table_of_corners, rows)
        for corner in ("tt", "ss"):
            best[corner].update({key: best[corner]["hold"][key] for key in ("hold_rise", "hold_fall")})
        report = sweep_report(name, LATCH_KNOBS, LATCH_SWEEP, best, pool.runs,
                              ["latch_dq_rise", "latch_dq_fall", "kit_dq_rise", "kit_dq_fall", "vs_kit",
                               "latch_enq_rise", "latch_enq_fall", "hold_rise", "hold_fall", "hold_slack"])
    elif name == "delay":
        rows, best = delay_sweep(pool, table_of_corners)
        report = sweep_report(name, DELAY_KNOBS, DELAY_SWEEP, best, pool.runs,
                              ["request_rise", "request_fall", "data_rise", "data_fall", "request_en_rise", "request_en_fall",
                               "data_en_rise", "data_en_fall", "dly4_rise", "dly4_fall"] + RATIOS)
    else:
        raise StudyError(f"no study {name}")
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{name}.json").write_text(json.dumps({"rows": rows, "best": best}, indent=1))
    (out / f"{name}.md").write_text(report)
    print(report)
    print(f"chosen sizes: {json.dumps(devices({'controller': CONTROLLER_KNOBS, 'latch': LATCH_KNOBS, 'delay': DELAY_KNOBS}[name], best['point']))}")


def run_point(jobs, out, tolerance=0.10, step_tolerance=1e-12):
    """The committed schematics at both corners, the kit beside them, and the two second checks."""
    table_of_corners = corners()
    limits = spec_limits()
    pool = Pool(out / "run", jobs)
    failures = []
    lines = []

    # CONTROLLER
    # The kit's XNOR runs first into the study's load, which gives the load's charge, and then into a
    # capacitor of that value, the condition of its Liberty tables.
    ours, kit, loads, checks = {}, {}, {}, {}
    jobs_list = []
    for corner in ("tt", "ss"):
        jobs_list.append(controller_job(table_of_corners[corner], sized(XNOR), CONTROLLER_WRAPPER["ours"]))
        jobs_list.append(controller_job(table_of_corners[corner], kit_extracted("sg13g2_xnor2_1"), CONTROLLER_WRAPPER["kit"]))
    results = pool.map(jobs_list)
    for position, corner in enumerate(("tt", "ss")):
        ours[corner] = controller_figures(results[2 * position])
        kit[corner] = controller_figures(results[2 * position + 1])
        loads[corner] = load_farads(results[2 * position + 1], table_of_corners[corner]["vdd"])
        ours[corner]["load"] = load_farads(results[2 * position], table_of_corners[corner]["vdd"])
    capacitor_runs = pool.map([controller_job(table_of_corners[corner], kit_extracted("sg13g2_xnor2_1"), CONTROLLER_WRAPPER["kit"],
                                              capacitor_load(loads[corner])) for corner in ("tt", "ss")])
    for position, corner in enumerate(("tt", "ss")):
        rows, ordered = kit_controller_check(capacitor_runs[position], KIT_LIBERTY[corner], loads[corner] * 1e12, tolerance)
        checks[corner] = rows
        for event, row in rows.items():
            if not row["agrees"]:
                failures.append(f"kit controller {event} at {corner}: {ps(row['measured'])} ps against Liberty {ps(row['liberty'])} ps")
        if not ordered:
            failures.append(f"kit controller at {corner}: a one-stage event is not faster than every two-stage event")
        failures += [f"controller at {corner}: {miss}" for miss in misses({"xnor_skew_pct": ours[corner]["xnor_skew_pct"]},
                                                                          {"xnor_skew_pct": limits["xnor_skew_pct"]})]

    # SENSITIVITY OF EACH EVENT TO ITS OWN DEVICES
    present = widths(XNOR)
    knobs = list(EVENT_OF_KNOB)
    widened = pool.map([controller_job(table_of_corners["tt"], sized(XNOR, {device: snap(present[device] * SENSITIVITY) for device in CONTROLLER_KNOBS[knob]}),
                                       CONTROLLER_WRAPPER["ours"]) for knob in knobs])
    gains = {}
    for knob, values in zip(knobs, widened):
        event = EVENT_OF_KNOB[knob]
        gains[knob] = {name: ours["tt"][name] - values[name] for name in EVENTS}
        if not sensitivity(ours["tt"], values, event):
            failures.append(f"controller: widening {knob} does not speed up {event} the most")

    lines += ["### Controller", "", "| Event | fl_xnor2_1 tt | fl_xnor2_1 ss | sg13g2_xnor2_1 tt | sg13g2_xnor2_1 ss"
              " | sg13g2_xnor2_1 into C tt | sg13g2_xnor2_1 into C ss | kit Liberty at C tt | kit Liberty at C ss |",
              "|---|---|---|---|---|---|---|---|---|"]
    for event in EVENTS:
        lines.append(f"| {event} | {ps(ours['tt'][event])} | {ps(ours['ss'][event])} | {ps(kit['tt'][event])} | {ps(kit['ss'][event])}"
                     f" | {ps(checks['tt'][event]['measured'])} | {ps(checks['ss'][event]['measured'])}"
                     f" | {ps(checks['tt'][event]['liberty'])} | {ps(checks['ss'][event]['liberty'])} |")
    lines.append(f"| xnor_skew_pct | {ours['tt']['xnor_skew_pct']:.1f} | {ours['ss']['xnor_skew_pct']:.1f}"
                 f" | {kit['tt']['xnor_skew_pct']:.1f} | {kit['ss']['xnor_skew_pct']:.1f} | | | | |")
    lines.append(f"| load at Y (fF) | {ours['tt']['load'] * 1e15:.2f} | {ours['ss']['load'] * 1e15:.2f}"
                 f" | {loads['tt'] * 1e15:.2f} | {loads['ss'] * 1e15:.2f} | | | | |")
    lines += ["", f"Each event's devices widened by {SENSITIVITY:g} at tt, and the change of every event (ps, faster positive):", "",
              "| Widened | " + " | ".join(EVENTS) + " |", "|---|" + "---|" * len(EVENTS)]
    for knob in knobs:
        lines.append(f"| {knob} | " + " | ".join(ps(gains[knob][name]) for name in EVENTS) + " |")

    # LATCH
    latch = {}
    results = pool.map([latch_job(table_of_corners[corner], sized(LATCH)) for corner in ("tt", "ss")]
                       + [latch_job(table_of_corners["tt"], sized(LATCH), step=STEP_CHECK)])
    for position, corner in enumerate(("tt", "ss")):
        latch[corner] = latch_figures(results[position], table_of_corners[corner]["vdd"])
        hold = hold_search(pool, table_of_corners[corner], sized(LATCH))
        latch[corner].update(hold_rise=hold["hold_rise"], hold_fall=hold["hold_fall"], hold_slack=hold_slack(latch[corner], hold))
        if latch[corner]["hold_slack"] <= 0:
            failures.append(f"latch at {corner}: hold slack {ps(latch[corner]['hold_slack'])} ps is not positive")
    fine = latch_figures(results[2], table_of_corners["tt"]["vdd"])
    for edge in ("latch_dq_rise", "latch_dq_fall"):
        if abs(fine[edge] - latch["tt"][edge]) > step_tolerance:
            failures.append(f"latch {edge} at tt: {ps(fine[edge])} ps at a 1 ps step against {ps(latch['tt'][edge])} ps")
    lines += ["", "### Latch", "", "| Figure | fl_dlhq_1 tt | fl_dlhq_1 ss | sg13g2_dlhq_1 tt | sg13g2_dlhq_1 ss |", "|---|---|---|---|---|"]
    for figure in ("dq_rise", "dq_fall", "enq_rise", "enq_fall"):
        lines.append(f"| {figure} | {ps(latch['tt']['latch_' + figure])} | {ps(latch['ss']['latch_' + figure])}"
                     f" | {ps(latch['tt']['kit_' + figure])} | {ps(latch['ss']['kit_' + figure])} |")
    lines.append(f"| D to Q over the kit's, worse edge | {latch['tt']['vs_kit']:.3f} | {latch['ss']['vs_kit']:.3f} | | |")
    for figure in ("hold_rise", "hold_fall", "hold_slack"):
        lines.append(f"| {figure} | {ps(latch['tt'][figure])} | {ps(latch['ss'][figure])} | | |")
    lines.append(f"| dq_rise, dq_fall at a 1 ps step (tt) | {ps(fine['latch_dq_rise'])}, {ps(fine['latch_dq_fall'])} | | | |")

    # MATCHED DELAY
    delay = {}
    results = pool.map([delay_job(table_of_corners[corner], sized(DELAY)) for corner in ("tt", "ss")])
    for position, corner in enumerate(("tt", "ss")):
        delay[corner] = delay_figures(results[position])
        for launch in ("", "_en"):
            failures += [f"matched delay at {corner}: {miss}" for miss in
                         misses({key: delay[corner][f"ratio{launch}_{edge}"] for key, edge in (("ratio_rise", "rise"), ("ratio_fall", "fall"))},
                                {key: limits[key] for key in ("ratio_rise", "ratio_fall")})]
    lines += ["", "### Matched delay", "", "| Figure | tt | ss | ss less tt |", "|---|---|---|---|"]
    for figure in ("latch_rise", "latch_fall", "dly4_rise", "dly4_fall", "kit_dly4_rise", "kit_dly4_fall",
                   "request_rise", "request_fall", "data_rise", "data_fall", "request_en_rise", "request_en_fall",
                   "data_en_rise", "data_en_fall", "kit_request_rise", "kit_request_fall"):
        lines.append(f"| {figure} | {ps(delay['tt'][figure])} | {ps(delay['ss'][figure])} | {ps(delay['ss'][figure] - delay['tt'][figure])} |")
    for figure in RATIOS + ["kit_ratio_rise", "kit_ratio_fall"]:
        lines.append(f"| {figure} | {delay['tt'][figure]:.3f} | {delay['ss'][figure]:.3f} | {delay['ss'][figure] - delay['tt'][figure]:+.3f} |")

    lines += ["", f"{pool.runs} ngspice runs, one thread each."]
    out.mkdir(parents=True, exist_ok=True)
    (out / "point.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for failure in failures:
        print(f"FAIL {failure}")
    return not failures


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.py")
    parser.add_argument("command", choices=["sweep", "point"])
    parser.add_argument("study", nargs="?", choices=["controller", "latch", "delay"])
    parser.add_argument("--jobs", type=positive, default=os.cpu_count() or 1)
    parser.add_argument("--out", type=Path, default=ROOT / "build/study")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "sweep":
            if not arguments.study:
                parser.error("sweep needs a study")
            run_sweep(arguments.study, arguments.jobs, arguments.out)
            return 0
        return 0 if run_point(arguments.jobs, arguments.out) else 1
    except StudyError as problem:
        print(f"study: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
