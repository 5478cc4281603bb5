#!/usr/bin/env python3
"""Known-answer tests of the testbenches' measurements."""

import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

FOLDER = Path(__file__).resolve().parent / "measure"
MEASURES = Path(__file__).resolve().parent.parent / "benches" / "measure"
MISSES = FOLDER / "known_misses.txt"

# A hung ngspice counts as a failed case, never as a pass.
TIMEOUT_S = 300

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


def read_expectations(deck):
    """The expected figures of a deck and whether it must fail, or a list of problems."""
    expected, must_fail, absent, problems = {}, False, [], []
    for number, line in enumerate(deck.read_text().splitlines(), 1):
        words = line.split()
        if len(words) < 2 or words[0] != "*" or not words[1].startswith("expect"):
            continue
        if words[1] == "expect-fail":
            must_fail = True
            absent += words[2:]
        elif words[1] == "expect" and len(words) == 5:
            try:
                expected[words[2]] = (float(words[3]), float(words[4]))
            except ValueError:
                problems.append(f"line {number}: unparsed expectation: {line.strip()}")
        else:
            problems.append(f"line {number}: unparsed expectation: {line.strip()}")
    if must_fail and expected:
        problems.append("a deck that must fail expects figures too")
    if not must_fail and not expected:
        problems.append("no expectation")
    return expected, must_fail, absent, problems


def measures_used(deck):
    """The measurement files that a deck runs, through its own includes one level deep."""
    text = deck.read_text()
    for name in re.findall(r"(?im)^\.include\s+(\S+)", text):
        if (FOLDER / name).is_file():
            text += (FOLDER / name).read_text()
    return set(re.findall(r"benches/measure/(\w+)\.inc", text))


def read_misses():
    misses = {}
    if MISSES.exists():
        for line in MISSES.read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                name, _, reason = line.partition(" ")
                misses[name] = reason.strip()
    return misses


def run(deck):
    """Run one deck with ngspice in batch mode, from the tests' own folder (its .spiceinit)."""
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except FileNotFoundError:
        return None, "ngspice is not installed"
    except subprocess.TimeoutExpired:
        return None, f"no result after {TIMEOUT_S} s"
    return result.returncode, result.stdout + result.stderr


def judge(deck):
    """The problems of one deck, empty when it passes, and whether the deck could be judged at all."""
    expected, must_fail, absent, problems = read_expectations(deck)
    if problems:
        return problems, False
    code, output = run(deck)
    if code is None:
        return [output], False
    if code < 0:
        return [f"ngspice stopped on signal {-code}"], False

    # collect the figures and the error lines
    figures, errors = {}, []
    for line in output.splitlines():
        if ERROR.match(line):
            errors.append(line.strip())
        elif match := FIGURE.match(line):
            figures.setdefault(match[1], []).append(match[2])

    # judge a deck that must fail
    if must_fail:
        if code == 0 and not errors:
            problems.append("the deck should fail, but ngspice exited 0 with no error line")
        problems += [f"{name} printed although the deck fails: {figures[name]}" for name in absent if name in figures]
        return problems, True

    # compare every expected figure
    if code != 0:
        problems.append(f"ngspice exited {code}")
    problems += [f"error line: {line}" for line in errors]
    for name, (value, tolerance) in expected.items():
        if name not in figures:
            problems.append(f"{name} not printed")
            continue
        for text in figures[name]:
            try:
                printed = float(text)
            except ValueError:
                problems.append(f"{name} = {text} is not a number")
                continue
            if not math.isfinite(printed) or abs(printed - value) > tolerance:
                problems.append(f"{name} = {printed:.6g}, expected {value:.6g} ± {tolerance:g}")
    return problems, True


def main():
    decks = sorted(FOLDER.glob("*.sp"))
    misses = read_misses()
    if not decks:
        print("error: no test decks in", FOLDER)
        return 1

    # run every deck and report it at once
    # A listed miss that cannot run, or that passes, fails the run.
    passed, failed, missed = 0, 0, 0
    start = time.process_time()
    for deck in decks:
        problems, judged = judge(deck)
        listed = misses.pop(deck.stem, None)
        if listed is not None and problems and judged:
            missed += 1
            print(f"MISS {deck.stem} (known: {listed})")
        elif listed is not None and not problems:
            failed += 1
            print(f"FAIL {deck.stem}: passes but is listed in {MISSES.name}")
        elif problems:
            failed += 1
            print(f"FAIL {deck.stem}")
        else:
            passed += 1
            print(f"ok   {deck.stem}")
        for problem in problems:
            print(f"     {problem}")
        sys.stdout.flush()

    # check that every measurement file has a deck with figures and one that must fail
    for measure in sorted(MEASURES.glob("*.inc")):
        kinds = {read_expectations(deck)[1] for deck in decks if measure.stem in measures_used(deck)}
        for must_fail, wanted in ((False, "with expected figures"), (True, "that must fail")):
            if must_fail not in kinds:
                failed += 1
                print(f"FAIL {measure.name}: no test deck {wanted}")

    # A listed miss without its deck is stale.
    for name in misses:
        failed += 1
        print(f"FAIL {name}: listed in {MISSES.name} but has no deck")

    # summarize
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = time.process_time() - start + children.ru_utime + children.ru_stime
    print(f"{missed} known misses, {used:.1f} CPU-seconds")
    print(f"measure: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
