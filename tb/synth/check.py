import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
MODULES = ("dll_sync", "dll_stepper", "dll_sequencer", "dll_registers", "dll_logic")
LIBERTY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


class SynthesisError(Exception):
    pass


def cell_count(log, module):
    """Cells of the last statistics block that names `module`, which must report no problems."""
    if re.search(r"Found and reported [1-9]\d* problems", log):
        raise SynthesisError(f"{module}: yosys check reported problems")
    blocks = log.split(f"=== {module} ===")
    if len(blocks) < 2:
        raise SynthesisError(f"{module}: no statistics in the yosys log")
    if re.search(r"DLATCH|dlatch|sky130_fd_sc_hd__(dlx|dlrt|lpflow_inputisolatch)", blocks[-1]):
        raise SynthesisError(f"{module}: a latch was inferred")
    match = re.search(r"^\s*(\d+) cells\s*$", blocks[-1], re.MULTILINE)
    if not match:
        raise SynthesisError(f"{module}: no cell count in the yosys log")
    return int(match.group(1))


def synthesise(module, liberty):
    sources = " ".join(sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
                              if name.endswith(".sv")))
    script = (f"read_liberty -lib {liberty}; read_slang {sources} --top {module}; synth -top {module} -flatten; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; check; stat")
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300,
                            env=environment)
    if result.returncode != 0:
        raise SynthesisError(f"{module}: yosys failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return cell_count(result.stdout, module)


def main():
    liberty = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", LIBERTY)
    if not os.path.exists(liberty):
        print(f"no liberty at {liberty}", file=sys.stderr)
        return 2
    try:
        for module in MODULES:
            print(f"{module}_cells = {synthesise(module, liberty)}")
    except (SynthesisError, OSError, subprocess.TimeoutExpired) as error:
        print(error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
