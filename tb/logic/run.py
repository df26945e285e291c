import argparse
import json
import os
import resource
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
HERE = os.path.join(ROOT, "tb", "logic")
CORNERS = ("tt", "ss_hot", "ff_cold")


class BenchError(Exception):
    pass


def summary(report, corners):
    """Figures of a results file: failed cases, cases run, and whether the input below every
    band ended in a reported failure at every corner. An incomplete file is no result."""
    if not isinstance(report, dict) or report.get("complete") is not True:
        raise BenchError("the bench did not finish its cases")
    results = report.get("results")
    if not isinstance(results, list) or not results:
        raise BenchError("the bench ran no case")
    for result in results:
        if not isinstance(result, dict) or not {"corner", "case", "passed"} <= result.keys():
            raise BenchError(f"garbled result {result!r}")
        if result["case"] == "fit":
            raise BenchError(f"no model fit at {result['corner']}: {result.get('detail')}")
    ran = {result["corner"] for result in results}
    if ran != set(corners):
        raise BenchError(f"cases ran at {sorted(ran)}, not at {sorted(corners)}")
    below = [result for result in results if result["case"] == "below_every_band"]
    return {
        "failures": sum(1 for result in results if result["passed"] is not True),
        "cases": len(results),
        "below_band_fail": int(len(below) == len(corners) and all(result["passed"] is True for result in below)),
    }


def simulate(work_folder, corners, fit_folder, rtl_folder):
    from cocotb_tools.runner import get_runner

    sources = sorted(os.path.join(rtl_folder, name) for name in os.listdir(rtl_folder) if name.endswith(".sv"))
    results = os.path.join(work_folder, "logic_results.json")
    if os.path.exists(results):
        os.remove(results)
    environment = {
        "PYTHONPATH": os.pathsep.join([HERE, ROOT, os.environ.get("PYTHONPATH", "")]),
        "LOGIC_RESULTS": results,
        "LOGIC_CORNERS": ",".join(corners),
    }
    if fit_folder:
        environment["LOGIC_FIT_FOLDER"] = os.path.abspath(fit_folder)
    runner = get_runner("icarus")
    build_folder = os.path.join(work_folder, "sim_build")
    runner.build(sources=sources, hdl_toplevel="dll_logic", build_dir=build_folder, always=True,
                 timescale=("1ns", "1ps"), log_file=os.path.join(work_folder, "build.log"))
    runner.test(test_module="logic_cases", hdl_toplevel="dll_logic", build_dir=build_folder,
                test_dir=work_folder, extra_env=environment, seed=1,
                results_xml=os.path.join(work_folder, "results.xml"),
                log_file=os.path.join(work_folder, "simulation.log"))
    try:
        with open(results) as handle:
            return json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"no readable results: {error}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--fit-folder", help="fit files in place of the committed ones")
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl"))
    arguments = parser.parse_args()
    corners = [name for name in arguments.corners.split(",") if name]
    with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
        work_folder = os.environ.get("SIGNOFF_DIR") or scratch
        try:
            report = simulate(work_folder, corners, arguments.fit_folder, arguments.rtl)
            figures = summary(report, corners)
        except Exception as error:
            print(f"logic bench failed to run: {error}", file=sys.stderr)
            return 2
    for result in report["results"]:
        verdict = "pass" if result["passed"] is True else "MISS"
        print(f"{verdict} {result['corner']} {result['case']}: {result.get('detail', '')}")
        for text in result.get("misses", []):
            print(f"    {text}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
