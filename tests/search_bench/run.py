import json
import os
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

# The runner hands its own path to the simulator's Python, so the test
# module and the model are found there too.
sys.path[:0] = [str(HERE), str(ROOT)]

from cocotb_tools.check_results import get_results  # noqa: E402
from cocotb_tools.runner import get_runner  # noqa: E402


def broken(message, log=None):
    if log and Path(log).exists():
        sys.stderr.writelines(Path(log).read_text(errors="replace").splitlines(keepends=True)[-40:])
    print(f"search_bench: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    began = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "search_bench").resolve()
    work.mkdir(parents=True, exist_ok=True)
    record = work / "record.json"
    record.unlink(missing_ok=True)
    os.environ["SEARCH_BENCH_RECORD"] = str(record)

    # BUILD
    try:
        runner = get_runner("icarus")
        runner.build(sources=[ROOT / "rtl" / "search.sv"], hdl_toplevel="search",
                     build_dir=work / "sim_build", always=True, log_file=work / "build.log")
    except (subprocess.CalledProcessError, RuntimeError, SystemExit, ValueError) as error:
        broken(f"build failed ({error})", work / "build.log")

    # SIMULATION
    try:
        results = runner.test(test_module="test_search", hdl_toplevel="search",
                              build_dir=work / "sim_build", test_dir=work, seed=1,
                              log_file=work / "sim.log")
        tests, crashed = get_results(results)
    except (SystemExit, RuntimeError) as error:
        broken(f"simulation failed ({error})", work / "sim.log")
    if crashed:
        broken(f"{crashed} of {tests} tests stopped on an error", work / "sim.log")
    if not record.exists():
        broken("the tests wrote no record", work / "sim.log")
    tally = json.loads(record.read_text())
    if tests == 0 or len(tally["tests"]) != tests:
        broken(f"{len(tally['tests'])} of {tests} tests finished", work / "sim.log")

    # REPORT
    (work / "cases.txt").write_text("".join(f"{case}\n" for case in tally["cases"]))
    for failure in tally["failures"]:
        print(f"FAIL {failure}")
    print(f"search_bench: {tests} tests, {len(tally['cases'])} cases, {tally['checks']} checks, "
          f"{len(tally['failures'])} failed, {time.monotonic() - began:.1f} s")
    print(f"failures = {len(tally['failures'])}")


if __name__ == "__main__":
    main()
