#!/usr/bin/env python3
# Result table tests

import contextlib
import importlib.util
import io
import os
import shutil
import subprocess
import sys
import tempfile
from decimal import Decimal

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "doc", "tables.py")
CASES = os.path.join(HERE, "cases", "tables")

spec = importlib.util.spec_from_file_location("tables", SCRIPT)
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

# Cases known to fail, printed as misses without failing the run
LISTED_MISSES = set()

scratch = tempfile.TemporaryDirectory(prefix="test_tables_")
outcomes = {"pass": 0, "miss": 0, "unexpected": 0}
NAME = "the made-up run of these tests"
PLACES = {"gain_rising": 2, "gain_falling": 2, "vce_rising": 3, "vce_falling": 3, "trim_step": 4,
          "supply_current": 2}


def case_rows(run, name):
    mixer = run.config("mixer")
    rows = []
    for row in PLACES:
        worst = mixer.worst(row)
        rows.append([row, worst.row.limit_phrase(), worst.shown(PLACES[row]), worst.where()])
    return [f"Rows of {name}:", ""] + tables.markdown_table(["Row", "Limit", "Worst", "Where"], rows)


def case_model(run, name):
    rows = [["Model gain", tables.quantity(run.log("tt", "cg_model_db"), "dB", 2)],
            ["Single-ended IIP2, transistors", tables.quantity(run.log("tt", "iip2_se_transistor_dbm"), "dBm", 1)]]
    return tables.rst_table(f"Model figures of {name}", ["Figure", "tt"], rows)


def case_absent(run, name):
    worst = run.config("mixer").worst("iip3")
    return [worst.shown(2)]


DOCUMENTS = [("table.md", "md", [("case-rows", case_rows)]),
             ("table.rst", "rst", [("case-model", case_model)])]


def report(name, problems, output=""):
    if not problems and name not in LISTED_MISSES:
        outcomes["pass"] += 1
        print(f"pass {name}")
    elif problems and name in LISTED_MISSES:
        outcomes["miss"] += 1
        print(f"miss {name} (listed): {'; '.join(problems)}")
    elif problems:
        outcomes["unexpected"] += 1
        print(f"FAIL {name}: {'; '.join(problems)}")
        if output.strip():
            print("    " + output.strip().replace("\n", "\n    "))
    else:
        outcomes["unexpected"] += 1
        print(f"FAIL {name}: listed as a miss but passes")


def copy(label, edits=()):
    """Copy the case folder and apply (file, old, new) edits; new None deletes the file."""
    root = os.path.join(scratch.name, label.replace(" ", "_").replace(",", ""))
    shutil.copytree(CASES, root)
    for path, old, new in edits:
        full = os.path.join(root, path)
        if new is None:
            os.remove(full)
            continue
        with open(full, encoding="utf-8") as handle:
            text = handle.read()
        if old not in text:
            raise RuntimeError(f"test case {label}: '{old}' is not in {path}")
        with open(full, "w", encoding="utf-8") as handle:
            handle.write(text.replace(old, new, 1))
    return root


def quietly(action):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
        result = action()
    return result, output.getvalue()


def expect(name, action, wanted):
    try:
        got, output = quietly(action)
    except tables.TableError as error:
        report(name, [f"refused: {error}"])
        return
    report(name, [] if got == wanted else [f"got {got!r}, expected {wanted!r}"], output)


def refuses(name, action, message):
    output = ""
    try:
        _, output = quietly(action)
        problems = ["not refused"]
    except tables.TableError as error:
        problems = [] if message in str(error) else [f"refused with '{error}', expected '{message}'"]
    report(name, problems, output)


def run_of(root):
    return tables.Run(os.path.join(root, "run"))


def worst_cases():
    run = run_of(CASES)

    def worst(row, **settings):
        found = run.config("mixer").worst(row, **settings)
        return found.shown(PLACES[row]), found.where()

    expect("min row, lowest value first", lambda: worst("gain_rising"), ("10.70 dB", "tt"))
    expect("min row, lowest value last", lambda: worst("gain_falling"), ("10.70 dB", "fast_hot"))
    expect("max row, highest value last", lambda: worst("vce_rising"), ("1.365 V", "fast_hot, 125 °C"))
    expect("max row, highest value first", lambda: worst("vce_falling"), ("1.365 V", "fast_hot, 125 °C"))
    expect("max row at one setting", lambda: worst("vce_falling", temp=-40), ("1.347 V", "fast_hot"))
    expect("missed stretch row", lambda: (worst("supply_current"), run.config("mixer").row("supply_current").stretch),
           (("5.62 mA, missed", "tt"), True))
    expect("limit of a min row", lambda: run.config("mixer").row("gain_rising").limit_phrase(), "at least 8 dB")
    expect("limit of a max row", lambda: run.config("mixer").row("trim_step").limit_phrase(), "at most 0.05%")


def rounding_cases():
    expect("10.695 at two places", lambda: tables.digits(Decimal("10.695"), 2), "10.70")
    expect("0.0425 at three places rounds half up", lambda: tables.digits(Decimal("0.0425"), 3), "0.043")
    expect("0.0439793 at four places", lambda: tables.quantity(Decimal("0.0439793"), "%", 4), "0.0440%")
    expect("700.8937 at no places", lambda: tables.quantity(Decimal("700.8937"), "ohm", 0), "701 Ω")
    expect("-0.004 at two places has no sign", lambda: tables.digits(Decimal("-0.004"), 2), "0.00")
    expect("dBm carries its sign", lambda: tables.quantity(Decimal("30.9551"), "dBm", 1), "+31.0 dBm")
    expect("log figure at two places", lambda: tables.quantity(run_of(CASES).log("tt", "cg_model_db"), "dB", 2),
           "11.70 dB")


def check_cases():
    def compare(root):
        return tables.compare(run_of(root), DOCUMENTS, root)

    expect("identical tables pass", lambda: compare(copy("identical")), [])
    root = copy("renamed", [("table.md", NAME, "a local run of 2026-12-26")])
    expect("another run's name passes", lambda: compare(root), [])

    root = copy("last digit md", [("table.md", "| 10.70 dB | tt |", "| 10.71 dB | tt |")])
    expect("last shown digit differs in Markdown", lambda: len(compare(root)), 1)
    root = copy("last digit rst", [("table.rst", "11.70 dB", "11.71 dB")])
    expect("last shown digit differs in reStructuredText", lambda: len(compare(root)), 1)
    root = copy("extra digit", [("table.md", "| 1.365 V | fast_hot, 125 °C |", "| 1.3651 V | fast_hot, 125 °C |")])
    expect("an extra digit differs", lambda: len(compare(root)), 1)

    # Write into a blank block, then check the result
    root = copy("write", [("table.md", "| 10.70 dB | tt |", "| 99 dB | tt |")])
    status, _ = quietly(lambda: tables.main(["write", os.path.join(root, "run"), "a local run"], DOCUMENTS, root))
    with open(os.path.join(root, "table.md"), encoding="utf-8") as handle:
        written = handle.read()
    expect("write restores the table and names the run",
           lambda: (status, "| 10.70 dB | tt |" in written, "Rows of a local run:" in written, compare(root)),
           (0, True, True, []))

    # A table that cannot be built leaves every document as it was
    root = copy("write refused", [("table.md", NAME, "an older run")])
    broken = DOCUMENTS + [("table.rst", "rst", [("case-absent", case_absent)])]
    status, _ = quietly(lambda: tables.main(["write", os.path.join(root, "run"), "a local run"], broken, root))
    with open(os.path.join(root, "table.md"), encoding="utf-8") as handle:
        kept = "an older run" in handle.read()
    expect("refused write changes no document", lambda: (status, kept), (2, True))


def refusal_cases():
    def build(root, builder=case_rows):
        return builder(run_of(root), NAME)

    values = "run/mixer/spec/values.csv"
    refuses("missing values.csv", lambda: build(copy("no values", [(values, "", None)])), "values.csv is missing")
    refuses("missing report.json", lambda: build(copy("no report", [("run/mixer/report.json", "", None)])),
            "report.json is missing")
    refuses("missing command.log",
            lambda: build(copy("no log", [("run/mixer/spec/model/tt/command.log", "", None)]), case_model),
            "command.log is missing")
    refuses("missing run folder", lambda: tables.Run(os.path.join(scratch.name, "absent")), "is missing")
    refuses("missing row", lambda: build(CASES, case_absent), "no row iip3")
    root = copy("row not judged", [(values, "supply_current,", "iip3,tt,7.29,dBm,schematic\nsupply_current,")])
    refuses("row in values.csv but not in report.json", lambda: build(root, case_absent), "report.json: no row iip3")
    refuses("missing figure in command.log",
            lambda: build(copy("no figure", [("run/mixer/spec/model/tt/command.log", "cg_model_db = 11.6996\n", "")]),
                          case_model), "no figure cg_model_db")
    refuses("missing corner",
            lambda: build(copy("no corner", [(values, "gain_rising,slow_cold,11.2,dB,schematic\n", "")])),
            "row gain_rising has no value at slow_cold")
    refuses("missing point of a corner",
            lambda: build(copy("no point", [(values, "vce_rising,tt temp=125,1.219,V,schematic\n", "")])),
            "row vce_rising has 5 values")
    refuses("garbled value nan", lambda: build(copy("nan", [(values, ",11.2,", ",nan,")])), "'nan' is not a number")
    refuses("garbled value abc", lambda: build(copy("abc", [(values, ",12.4,", ",abc,")])), "'abc' is not a number")
    refuses("garbled value in command.log",
            lambda: build(copy("log nan", [("run/mixer/spec/model/tt/command.log", "= 11.6996", "= nan")]), case_model),
            "'nan' is not a number")
    refuses("garbled where", lambda: build(copy("where", [(values, "fast_hot temp=125,1.36514", "fast_hot temp 125,1.36514")])),
            "cannot be read")
    refuses("short line", lambda: build(copy("short", [(values, "trim_step,tt,0.0439793,%,configured", "trim_step,tt,0.0439793")])),
            "3 fields, expected 5")
    refuses("worst differs from the judged figure",
            lambda: build(copy("judged", [(values, "gain_rising,tt,10.695", "gain_rising,tt,10.8")])),
            "judged 10.695")

    def compare(root):
        return tables.compare(run_of(root), DOCUMENTS, root)

    refuses("missing begin marker",
            lambda: compare(copy("no begin", [("table.md", "<!-- begin case-rows", "<!-- case-rows")])),
            "0 begin markers of case-rows")
    refuses("missing end marker", lambda: compare(copy("no end", [("table.rst", ".. end case-model", "")])),
            "0 end markers of case-model")
    refuses("end marker first",
            lambda: compare(copy("swapped markers", [("table.md", "<!-- end case-rows -->\n", ""),
                                                      ("table.md", "Text before", "<!-- end case-rows -->\n\nText before")])),
            "comes before its begin marker")


def command_cases():
    def command(*arguments):
        result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=60)
        return result.returncode, result.stdout + result.stderr

    status, output = command("check", os.path.join(scratch.name, "absent"))
    report("command on a missing folder", [] if status == 2 and "is missing" in output
           else [f"exit {status}, output '{output.strip()}'"])
    status, output = command("write", os.path.join(CASES, "run"))
    report("write without a name", [] if status == 2 and "usage" in output
           else [f"exit {status}, output '{output.strip()}'"])
    status, output = command("check", os.path.join(CASES, "run"))
    report("project tables on a run without mixer_core",
           [] if status == 2 and os.path.join("mixer_core", "spec", "values.csv") + " is missing" in output
           else [f"exit {status}, output '{output.strip()}'"])


def main():
    print("worst of a row")
    worst_cases()
    print("rounding")
    rounding_cases()
    print("check and write")
    check_cases()
    print("refusals")
    refusal_cases()
    print("command line")
    command_cases()

    total = sum(outcomes.values())
    print(f"{total} cases: {outcomes['pass']} passed, {outcomes['miss']} listed misses, "
          f"{outcomes['unexpected']} unexpected")
    scratch.cleanup()
    return 1 if outcomes["unexpected"] else 0


if __name__ == "__main__":
    sys.exit(main())
