"""Build the control RTL in Icarus and run cocotb modules around the model"""
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
MEASURED_PARAMS = ROOT / "tests" / "cases" / "model_tt.json"
HAND_PARAMS = ROOT / "tests" / "cases" / "logic_hand.json"


def default_params():
    """The model bench's tt parameter set once committed, else the hand-set case."""
    return MEASURED_PARAMS if MEASURED_PARAMS.is_file() else HAND_PARAMS


def run(test_module, params, build_dir, rtl_dir=None, testcase=None, results_xml="results.xml", log_file=None,
        extra_env=None):
    """Compile rtl/*.sv and run TEST_MODULE; returns the path of its JUnit results."""
    rtl_dir = Path(rtl_dir or ROOT / "rtl")
    sources = sorted(rtl_dir.glob("*.sv"))
    if not sources:
        raise FileNotFoundError("no SystemVerilog sources in %s" % rtl_dir)
    params = Path(params).resolve()
    if not params.is_file():
        raise FileNotFoundError("no parameter file %s" % params)
    build_dir = Path(build_dir).resolve()

    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="megdel_ctrl", build_dir=build_dir,
                 timescale=("1ps", "1ps"), always=True, log_file=log_file)
    # Put the model package ahead of any benches folder on the path, which the runner hands to
    # the simulator as PYTHONPATH: benches/model.py would otherwise shadow the package.
    for folder in (str(ROOT), str(HERE)):
        while folder in sys.path:
            sys.path.remove(folder)
        sys.path.insert(0, folder)
    results = runner.test(hdl_toplevel="megdel_ctrl", test_module=test_module, testcase=testcase,
                          build_dir=build_dir, test_dir=build_dir, results_xml=results_xml,
                          extra_env={"MEGDEL_PARAMS": str(params), **(extra_env or {})},
                          seed=1, log_file=log_file)
    return Path(results)


if __name__ == "__main__":
    module = sys.argv[1] if len(sys.argv) > 1 else "logic_cases"
    cases = sys.argv[2:] or None
    print(run(module, default_params(), ROOT / "build" / "logic", testcase=cases))
