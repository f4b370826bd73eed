#!/usr/bin/env python3
# Extracted netlist lumping tests

import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "lump_units.py")
NETLIST = os.path.join(HERE, "cases", "lump_core.spice")
BODIES = os.path.join(HERE, "cases", "lump_core.bodies")

# Cases known to fail, printed as misses without failing the run
LISTED_MISSES = set()

scratch = tempfile.TemporaryDirectory(prefix="test_lump_")
outcomes = {"pass": 0, "miss": 0, "unexpected": 0}


def run(netlist_text=None, bodies_text=None):
    netlist, bodies = NETLIST, BODIES
    if netlist_text is not None:
        netlist = os.path.join(scratch.name, "in.spice")
        with open(netlist, "w") as handle:
            handle.write(netlist_text)
    if bodies_text is not None:
        bodies = os.path.join(scratch.name, "in.bodies")
        with open(bodies, "w") as handle:
            handle.write(bodies_text)
    target = os.path.join(scratch.name, "out.spice")
    if os.path.exists(target):
        os.remove(target)
    result = subprocess.run([sys.executable, SCRIPT, netlist, bodies, target],
                            capture_output=True, text=True)
    text = open(target).read() if result.returncode == 0 else ""
    return result.returncode, text


def capacitance(text, first, second):
    total = 0.0
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) == 4 and tokens[0].startswith("C") and {tokens[1], tokens[2]} == {first, second}:
            total += float(tokens[3])
    return total


def check(name, condition):
    if condition:
        outcome = "miss (now passes)" if name in LISTED_MISSES else "pass"
        key = "unexpected" if name in LISTED_MISSES else "pass"
    else:
        outcome = "listed miss" if name in LISTED_MISSES else "FAIL"
        key = "miss" if name in LISTED_MISSES else "unexpected"
    outcomes[key] += 1
    print("%-44s %s" % (name, outcome))


original = open(NETLIST).read()
status, text = run()
check("runs on the case netlist", status == 0)

# Fold each body onto its terminals
check("body to ground split onto both ends", abs(capacitance(text, "tapp", "VSS") - 5e-15) < 1e-20
      and abs(capacitance(text, "IFP", "VSS") - 3.5e-15 - 5e-15) < 1e-20)
check("body to own terminal keeps the far half", abs(capacitance(text, "tapp", "IFP") - 2e-15 - 0.5e-15) < 1e-20)
check("body to body spread over four pairs", abs(capacitance(text, "tapp", "brp0") - 0.5e-15) < 1e-20)
check("no floating net left", "net_" not in text and "Rfloat" not in text)

# Lump the trim units only
pmos = [line for line in text.splitlines() if "sg13_hv_pmos" in line]
check("three switch fingers in one instance", len(pmos) == 1 and pmos[0].endswith("m=3"))
check("switch drain and source put in order", bool(pmos) and pmos[0].split()[1:4] == ["VDD", "TRIM0", "brp0"])
units = [line for line in text.splitlines() if "rppd" in line and "w=0.5u" in line]
check("two trim units in one instance", len(units) == 1 and units[0].endswith("m=2"))
check("shorted dummy left out", "X7 " not in text)
check("working device with two nets on one kept", "X8 IFP VSS VSS VSS npn13g2" in text)
check("load fingers kept apart", len([line for line in text.splitlines() if "l=44u" in line]) == 2)

# Refuse what it cannot read
status, _ = run(bodies_text="# empty table\n")
check("floating net with no listed body fails", status != 0)
status, _ = run(netlist_text=original.replace("3.5e-15", "3.5x"))
check("garbled capacitance fails", status != 0)
status, _ = run(netlist_text=original.replace(".ends mixer_core\n", ""))
check("netlist with no subcircuit end fails", status != 0)
status, _ = run(netlist_text=re.sub(r"X[34] .*\n", "", original).replace("X0 ", "Y0 ").replace("X1 ", "Y1 ")
                .replace("X2 ", "Y2 "))
check("netlist with no trim unit fails", status != 0)

print("%d cases: %d passed, %d listed misses, %d unexpected"
      % (sum(outcomes.values()), outcomes["pass"], outcomes["miss"], outcomes["unexpected"]))
sys.exit(1 if outcomes["unexpected"] else 0)
