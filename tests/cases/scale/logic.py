#!/usr/bin/env python3
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
RUNS = Path("/tmp/flatch-logic")
SUPPLY = 1.2
STEP = 2.0  # ns a step
EDGE = 0.05  # ns
LOAD = "5f"

# CELLS UNDER TEST
# Inputs are the ports ahead of the output, in port order, and the function takes them in that order.
CELLS = {
    "cells/fl_xnor2_1.spice": ("Y", lambda a, b: not (a ^ b)),
    "tests/cases/scale/nand2.spice": ("Y", lambda a, b: not (a and b)),
    "tests/cases/scale/aoi21.spice": ("Y", lambda a1, a2, b: not ((a1 and a2) or b)),
    "tests/cases/scale/buf4.spice": ("X", lambda a: a),
    "tests/cases/scale/mux2.spice": ("X", lambda a0, a1, s: a1 if s else a0),
    "tests/cases/scale/ao222.spice": ("X", lambda a1, a2, b1, b2, c1, c2: (a1 and a2) or (b1 and b2) or (c1 and c2)),
    "tests/cases/scale/tgmux2.spice": ("X", lambda a0, a1, s: a1 if s else a0),
    "tests/cases/scale/bufchain.spice": ("X", lambda a: a),
    "cells/fl_dly4_1.spice": ("X", lambda a: a),
}

# LATCHES UNDER TEST
LATCHES = {
    "tests/cases/scale/c2mos_latch.spice": "Q",
    "tests/cases/scale/dlatch_buf.spice": "Q",
    "tests/cases/scale/latch_full_band.spice": "Q",
    "cells/fl_dlhq_1.spice": "Q",
}

# LATCH SEQUENCE
# Only one of D and EN changes at a step, so no sample depends on setup or hold time.
LATCH_STEPS = [  # D, EN, expected Q
    (0, 1, 0),
    (1, 1, 1),
    (0, 1, 0),
    (1, 1, 1),
    (1, 0, 1),
    (0, 0, 1),
    (1, 0, 1),
    (0, 0, 1),
    (0, 1, 0),
    (0, 0, 0),
    (1, 0, 0),
    (0, 0, 0),
    (1, 0, 0),
    (1, 1, 1),
]

SPICEINIT = f"""set num_threads=1
setcs sourcepath = ( $sourcepath {KIT}/models )
osdi '{KIT}/osdi/psp103.osdi'
osdi '{KIT}/osdi/psp103_nqs.osdi'
"""


def subcircuit(path):
    text = path.read_text()
    ports = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    # The kit's MOS models are subcircuits, so every device card becomes a subcircuit call.
    body = re.sub(r"^(\s*)([Mm])", r"\1X\2", text, flags=re.MULTILINE)
    return ports.group(1), ports.group(2).split(), body


def deck(name, ports, body, inputs, output, steps):
    lines = [f"* logic check of {name}", ".lib cornerMOSlv.lib mos_tt", ".temp 25", body]
    lines.append(f"X0 {' '.join(ports)} {name}")
    lines.append(f"CL {output} 0 {LOAD}")
    lines.append(f"VVDD VDD 0 {SUPPLY}")
    lines.append("VVSS VSS 0 0")

    # INPUT STEPS
    for index, port in enumerate(inputs):
        points = []
        for step, levels in enumerate(steps):
            start = step * STEP
            level = SUPPLY if levels[index] else 0.0
            previous = SUPPLY if step and steps[step - 1][index] else 0.0
            points += [f"{start}n {previous}", f"{start + EDGE}n {level}"]
        lines.append(f"V{port} {port} 0 PWL({' '.join(points)})")

    # SAMPLES
    # Each level is read 0.1 ns before the next input step.
    for step in range(len(steps)):
        lines.append(f".meas tran s{step} find v({output}) at={(step + 1) * STEP - 0.1}n")
    lines.append(f".tran 10p {len(steps) * STEP}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def check(relative, output, steps, expectations):
    name, ports, body = subcircuit(ROOT / relative)
    inputs = ports[: ports.index(output)]

    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck(name, ports, body, inputs, output, steps))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    samples = {int(step): float(value) for step, value in re.findall(r"^s(\d+)\s*=\s*(\S+)", run.stdout, re.MULTILINE)}
    if run.returncode or len(samples) != len(steps):
        print(f"{name}: ngspice failed, see {folder / 'ngspice.log'}")
        return False

    # LEVELS
    passed = True
    print(f"{name}  {' '.join(inputs)} -> {output}")
    for step, (levels, expected) in enumerate(zip(steps, expectations)):
        volts = samples[step]
        good = volts > 0.9 * SUPPLY if expected else volts < 0.1 * SUPPLY
        passed &= good
        print(f"  {' '.join(map(str, levels))}  {volts:7.4f} V  expected {int(expected)}  {'ok' if good else 'WRONG'}")
    return passed


def combinational(relative, output, function):
    _, ports, _ = subcircuit(ROOT / relative)
    combinations = list(itertools.product([0, 1], repeat=ports.index(output)))
    return check(relative, output, combinations, [bool(function(*levels)) for levels in combinations])


def latch(relative, output):
    steps = [(d, enable) for d, enable, _ in LATCH_STEPS]
    return check(relative, output, steps, [bool(q) for _, _, q in LATCH_STEPS])


if __name__ == "__main__":
    results = [combinational(relative, output, function) for relative, (output, function) in CELLS.items()]
    results += [latch(relative, output) for relative, output in LATCHES.items()]
    sys.exit(0 if all(results) else 1)
