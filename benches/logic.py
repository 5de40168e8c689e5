#!/usr/bin/env python3
"""Logic bench"""
import ast
import os
import sys
import threading
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "logic" / "logic_cases.py"
BELOW_RANGE_TESTS = ("below_range_half_rate", "below_range_edge")


class ResultsError(RuntimeError):
    pass


def expected_tests(module_path):
    """Names of the cocotb tests a module defines, in order."""
    tree = ast.parse(Path(module_path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    return names


def read_results(xml_path):
    """Outcome of each test case in a JUnit file: 'passed', 'failed' or 'skipped'."""
    path = Path(xml_path)
    if not path.is_file():
        raise ResultsError("no results file %s: the simulation ended abnormally" % path)
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as e:
        raise ResultsError("results file %s is not valid XML: %s" % (path, e)) from e
    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError("a test case in %s has no name" % path)
        if case.find("failure") is not None or case.find("error") is not None:
            outcomes[name] = "failed"
        elif case.find("skipped") is not None:
            outcomes[name] = "skipped"
        else:
            outcomes[name] = "passed"
    if not outcomes:
        raise ResultsError("results file %s holds no test case" % path)
    return outcomes


def summarize(outcomes, expected):
    """tests, failures and below_range_flagged; a test that did not run counts as a failure."""
    if not expected:
        raise ResultsError("no test is expected")
    unknown = sorted(set(outcomes) - set(expected))
    if unknown:
        raise ResultsError("results name tests the suite does not hold: %s" % ", ".join(unknown))
    missing = [name for name in expected if name not in outcomes]
    failed = [name for name in expected if outcomes.get(name, "missing") != "passed"]
    below = [name for name in BELOW_RANGE_TESTS if name in expected]
    if not below:
        raise ResultsError("the suite holds no below-range test")
    flagged = int(all(outcomes.get(name) == "passed" for name in below))
    return {"tests": len(expected), "failures": len(failed), "below_range_flagged": flagged,
            "failed": failed, "missing": missing}


def follow(log_path, done):
    """Echo each test's start and result from the simulator's log while it runs."""
    position = 0
    while True:
        finished = done.is_set()
        if log_path.is_file():
            with open(log_path, errors="replace") as f:
                f.seek(position)
                text = f.read()
                position = f.tell()
            for line in text.splitlines():
                if "cocotb.regression" in line and ("running " in line or " passed" in line or " failed" in line):
                    message = line.split("cocotb.regression", 1)[1].strip()
                    if message.startswith(("running", "logic_cases")):
                        print("logic: " + message.replace("=", " "), flush=True)
        if finished:
            return
        time.sleep(1.0)


def print_tail(log_path, lines=40):
    """Show the end of the simulator's log when the suite ends abnormally."""
    if not log_path.is_file():
        print("logic: no simulator log %s" % log_path)
        return
    print("logic: last lines of %s:" % log_path)
    for line in log_path.read_text(errors="replace").splitlines()[-lines:]:
        print("logic: | " + line)


def main():
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    from runner import default_params, run

    params = default_params()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    log_path = work / "logic.log"
    if log_path.exists():
        log_path.unlink()
    expected = expected_tests(CASES)
    print("logic: %d cocotb tests on the control RTL, loop model parameters %s"
          % (len(expected), params.relative_to(ROOT)), flush=True)

    outcome = {}

    def simulate():
        try:
            outcome["xml"] = run("logic_cases", params, work / "sim", log_file=log_path)
        except SystemExit as e:
            outcome["error"] = "the simulator exited with %s" % e.code
        except Exception as e:  # noqa: BLE001 (reported, then the bench fails)
            outcome["error"] = "%s: %s" % (type(e).__name__, e)

    started = time.time()
    done = threading.Event()
    worker = threading.Thread(target=simulate)
    worker.start()
    follower = threading.Thread(target=follow, args=(log_path, done))
    follower.start()
    worker.join()
    done.set()
    follower.join()
    print("logic: suite ran %.0f s (log %s)" % (time.time() - started, log_path), flush=True)

    if "error" in outcome:
        print("logic: simulation failed: %s" % outcome["error"])
        print_tail(log_path)
        return 1
    try:
        result = summarize(read_results(outcome["xml"]), expected)
    except ResultsError as e:
        print("logic: %s" % e)
        print_tail(log_path)
        return 1
    for name in result["failed"]:
        print("logic: failed %s" % name)
    print("tests = %d" % result["tests"])
    print("failures = %d" % result["failures"])
    print("below_range_flagged = %d" % result["below_range_flagged"])
    if result["missing"]:
        print("logic: tests that did not run: %s" % ", ".join(result["missing"]))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
