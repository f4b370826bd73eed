#!/usr/bin/env python3
# Rule measurement tests

import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "rules.py")

# Cases known to fail, printed as misses without failing the run
LISTED_MISSES = set()

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0),
}

scratch = tempfile.TemporaryDirectory(prefix="test_rules_")
outcomes = {"pass": 0, "miss": 0, "unexpected": 0}


def tie(x, y):
    return [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            ("Cont", (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def nplus(left, right, bottom=0.0, top=1.0):
    return [("Activ", (left, bottom, right, top))]


def line(layer, left, width, bottom, length):
    return [(layer, (left, bottom, left + width, bottom + length))]


# Tie and N+ area that pass LU.b, so metal cases judge only the metal
BASE = tie(0, 0) + nplus(3, 5)


def draw(name, shapes, child=None, placement=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    if child:
        sub = layout.create_cell("SUB")
        for layer, box in child:
            sub.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(sub.cell_index(), placement))
    path = os.path.join(scratch.name, name + ".gds")
    layout.write(path)
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, SCRIPT, path, *options],
                            capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (.+)$", result.stdout, re.M))
    lines = result.stdout.strip().splitlines() or [""]
    return result.returncode, figures, lines[-1], result.stdout + result.stderr


def report(name, problems, output):
    if not problems and name not in LISTED_MISSES:
        outcomes["pass"] += 1
        print(f"pass {name}")
    elif problems and name in LISTED_MISSES:
        outcomes["miss"] += 1
        print(f"miss {name} (listed): {'; '.join(problems)}")
    elif problems:
        outcomes["unexpected"] += 1
        print(f"FAIL {name}: {'; '.join(problems)}")
        print("    " + output.replace("\n", "\n    "))
    else:
        outcomes["unexpected"] += 1
        print(f"FAIL {name}: listed as a miss but passes")


def expect(name, path, verdict, figures=None, options=()):
    status, printed, last, output = run(path, *options)
    problems = []
    if verdict == "pass" and (status != 0 or last != "RULES PASS"):
        problems.append(f"expected a pass, got exit {status} and '{last}'")
    if verdict == "fail" and (status == 0 or last != "RULES FAIL"):
        problems.append(f"expected a failure, got exit {status} and '{last}'")

    # Compare numbers within a tolerance and words exactly
    for key, wanted in (figures or {}).items():
        got = printed.get(key)
        if isinstance(wanted, tuple):
            value, tolerance = wanted
            try:
                close = abs(float(got) - value) <= tolerance
            except (TypeError, ValueError):
                close = False
            if not close:
                problems.append(f"{key} = {got}, expected {value} within {tolerance}")
        elif got != str(wanted):
            problems.append(f"{key} = {got}, expected {wanted}")
    report(name, problems, output)


def expect_error(name, path, message, options=()):
    status, _, last, output = run(path, *options)
    problems = []
    if status == 0 or last != "RULES FAIL":
        problems.append(f"expected a refusal, got exit {status} and '{last}'")
    if message not in output:
        problems.append(f"no '{message}' in the output")
    report(name, problems, output)


def lu_b_cases():
    tolerance = 0.05

    # Set the far end of a 2 um N+ strip at the distance from the tie edge
    for worst, verdict, violations in [(19.5, "pass", 0), (20.5, "fail", 1)]:
        path = draw(f"lu_b_{worst}", tie(0, 0) + nplus(1 + worst - 2, 1 + worst))
        expect(f"LU.b N+ at {worst} um", path, verdict,
               {"lu_b_worst_um": (worst, tolerance), "lu_b_violations": violations})

    # Place the far corner on the diagonal, where a square metric reads 12.5 um
    path = draw("lu_b_diagonal", tie(0, 0) + nplus(13, 13.5, 13, 13.5))
    expect("LU.b diagonal distance is Euclidean", path, "pass",
           {"lu_b_worst_um": (17.678, tolerance)})

    # Draw two N+ areas at 8 and 15 um in both orders
    near = nplus(1 + 6, 1 + 8)
    far = nplus(-15, -13)
    for order, shapes in [("near first", near + far), ("far first", far + near)]:
        path = draw("lu_b_" + order.replace(" ", "_"), tie(0, 0) + shapes)
        expect(f"LU.b worst of two N+ areas, {order}", path, "pass",
               {"lu_b_worst_um": (15.0, tolerance), "lu_b_violations": 0})

    # Mirror the two areas so the far one is on the right
    path = draw("lu_b_mirrored", tie(0, 0) + nplus(1 + 13, 1 + 15) + nplus(-8, -6))
    expect("LU.b worst of two N+ areas, mirrored", path, "pass",
           {"lu_b_worst_um": (15.0, tolerance)})

    # Put an N+ area 40 um away inside an NWell
    well = [("NWell", (30, -2, 45, 3))]
    path = draw("lu_b_nwell", tie(0, 0) + nplus(1 + 3, 1 + 5) + nplus(39, 41) + well)
    expect("LU.b N+ inside NWell is ignored", path, "pass",
           {"lu_b_worst_um": (5.0, tolerance), "lu_b_violations": 0})

    # Leave the near P+ area without a contact, as in an npn13G2 ring
    ring = [("Activ", (8, 0, 9, 1)), ("pSD", (7.9, -0.1, 9.1, 1.1))]
    path = draw("lu_b_uncontacted", tie(0, 0) + nplus(1 + 23, 1 + 25) + ring)
    expect("LU.b P+ without a contact is no tie", path, "fail",
           {"lu_b_worst_um": (25.0, tolerance), "lu_b_violations": 1})

    # Place the tie and the strip in a rotated subcell
    child = tie(0, 0) + nplus(1 + 17.5, 1 + 19.5)
    path = draw("lu_b_subcell", [], child, db.DCplxTrans(1, 90, False, 100, 50))
    expect("LU.b in a rotated subcell", path, "pass", {"lu_b_worst_um": (19.5, tolerance)})


def wide_cases():
    # Layer, key, wider than, run above, space, wide line, neighbor width, length
    rules = [
        ("Metal1", "metal1", 0.3, 1.0, 0.22, 0.5, 0.2, 5.0),
        ("Metal2", "metal2", 0.39, 1.0, 0.24, 0.5, 0.2, 5.0),
        ("Metal3", "metal3", 10.0, 10.0, 0.6, 12.0, 1.0, 20.0),
        ("TopMetal2", "topmetal2", 5.0, 50.0, 5.0, 6.0, 2.0, 60.0),
    ]
    for layer, key, width, run_above, space, wide, narrow, length in rules:
        label = f"{layer} {space:g} um"
        minimum = f"{key}_wide_space_min_um"
        violations = f"{key}_wide_space_violations"
        exact = 0.0005

        def shapes(*lines):
            return BASE + [shape for item in lines for shape in item]

        wide_line = line(layer, 0, wide, 10, length)

        # Check a space just inside and just outside the rule
        for gap, verdict, count in [(space + 0.01, "pass", 0), (space - 0.01, "fail", 1)]:
            path = draw(f"{key}_{gap:g}", shapes(wide_line, line(layer, wide + gap, narrow, 10, length)))
            expect(f"{label} space {gap:g}", path, verdict,
                   {minimum: (gap, exact), violations: count})

        # Face two wide lines at the small space
        gap = space - 0.01
        path = draw(f"{key}_two_wide", shapes(wide_line, line(layer, wide + gap, wide, 10, length)))
        expect(f"{label} two wide lines at {gap:g}", path, "fail",
               {minimum: (gap, exact), violations: 1})

        # Close a notch between two wide arms of one polygon
        bar = line(layer, 0, 2 * wide + gap, 10 - wide, wide)
        path = draw(f"{key}_notch", shapes(bar, wide_line, line(layer, wide + gap, wide, 10, length)))
        expect(f"{label} notch of {gap:g} between wide arms", path, "fail",
               {minimum: (gap, exact), violations: 1})

        # Hang two narrow legs from a wide pad at the small space
        pad = line(layer, 0, 2 * narrow + gap, 10 - wide, wide)
        legs = line(layer, 0, narrow, 10, length) + line(layer, narrow + gap, narrow, 10, length)
        path = draw(f"{key}_legs", shapes(pad, legs))
        expect(f"{label} narrow legs on a wide pad at {gap:g}", path, "pass", {violations: 0})

        # Set two lines just under the width threshold at the small space
        thin = width - 0.01
        path = draw(f"{key}_narrow", shapes(line(layer, 0, thin, 10, length),
                                            line(layer, thin + gap, thin, 10, length)))
        expect(f"{label} narrow lines at {gap:g}", path, "pass", {violations: 0})

        # Run a short neighbor beside the wide line at the small space
        short = run_above - 0.1
        path = draw(f"{key}_short", shapes(wide_line, line(layer, wide + gap, narrow, 12, short)))
        expect(f"{label} run of {short:g} um", path, "pass", {violations: 0})

        # Put unequal spaces on the two sides in both orders
        smaller, larger = space + 0.02, space + 0.1
        left_small = [line(layer, -smaller - narrow, narrow, 10, length), wide_line,
                      line(layer, wide + larger, narrow, 10, length)]
        right_small = [line(layer, -larger - narrow, narrow, 10, length), wide_line,
                       line(layer, wide + smaller, narrow, 10, length)]
        for side, lines in [("left", left_small), ("right", right_small)]:
            path = draw(f"{key}_unequal_{side}", shapes(*lines))
            expect(f"{label} smaller space on the {side}", path, "pass",
                   {minimum: (smaller, exact), violations: 0})


def refusal_cases():
    metal = BASE + line("Metal1", 0, 0.5, 10, 5)
    path = draw("refusal", metal)
    expect("named layer that is drawn", path, "pass", options=("--layers", "Metal1"))
    expect_error("missing file", os.path.join(scratch.name, "absent.gds"), "no such file")
    expect_error("missing cell", path, "no cell named CORE", ("--cell", "CORE"))
    expect_error("named layer without shapes", path, "Metal2 is named in --layers but has no shapes",
                 ("--layers", "Metal1,Metal2"))
    expect_error("unknown layer name", path, "unknown layer Metal9", ("--layers", "Metal9"))

    garbled = os.path.join(scratch.name, "garbled.gds")
    with open(garbled, "w") as handle:
        handle.write("this is not a layout\n")
    expect_error("garbled file", garbled, "cannot be parsed")

    expect_error("no N+ area", draw("no_nplus", tie(0, 0) + line("Metal1", 0, 0.5, 10, 5)), "no N+ Activ")
    expect_error("no Activ", draw("no_activ", line("Metal1", 0, 0.5, 10, 5)), "no Activ drawn")


def main():
    print("LU.b cases")
    lu_b_cases()
    print("wide-metal cases")
    wide_cases()
    print("refusal cases")
    refusal_cases()

    total = sum(outcomes.values())
    print(f"{total} cases: {outcomes['pass']} passed, {outcomes['miss']} listed misses, "
          f"{outcomes['unexpected']} unexpected")
    scratch.cleanup()
    return 1 if outcomes["unexpected"] else 0


if __name__ == "__main__":
    sys.exit(main())
