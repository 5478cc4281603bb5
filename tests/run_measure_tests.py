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
    """Return the list of problems of one deck; empty when it passes."""
    expected, must_fail, absent, problems = read_expectations(deck)
    if problems:
        return problems
    code, output = run(deck)
    if code is None:
        return [output]

    figures, errors = {}, []
    for line in output.splitlines():
        if ERROR.match(line):
            errors.append(line.strip())
        elif match := FIGURE.match(line):
            figures.setdefault(match[1], []).append(match[2])

    if must_fail:
        if code == 0 and not errors:
            problems.append("the deck should fail, but ngspice exited 0 with no error line")
        problems += [f"{name} printed although the deck fails: {figures[name]}" for name in absent if name in figures]
        return problems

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
    return problems


def main():
    decks = sorted(FOLDER.glob("*.sp"))
    misses = read_misses()
    if not decks:
        print("error: no test decks in", FOLDER)
        return 1

    passed, failed, missed = 0, 0, 0
    start = time.process_time()
    for deck in decks:
        problems = judge(deck)
        listed = misses.pop(deck.stem, None)
        if listed is not None and problems:
            missed += 1
            print(f"MISS {deck.stem} (known: {listed})")
        elif listed is not None:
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

    # A listed miss without its deck is stale.
    for name in misses:
        failed += 1
        print(f"FAIL {name}: listed in {MISSES.name} but has no deck")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = time.process_time() - start + children.ru_utime + children.ru_stime
    print(f"{missed} known misses, {used:.1f} CPU-seconds")
    print(f"measure: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
