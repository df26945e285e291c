import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("synth_check", os.path.join(ROOT, "tb", "synth", "check.py"))
synth_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(synth_check)

LOG = """
6. Executing CHECK pass (checking for obvious problems).
Found and reported 0 problems.

=== dll_stepper ===

      139 cells
       24   sky130_fd_sc_hd__dfrtp_1
"""


def test_cell_count_read_from_the_last_statistics():
    assert synth_check.cell_count(LOG, "dll_stepper") == 139


def test_problems_latches_and_missing_statistics_fail():
    with pytest.raises(synth_check.SynthesisError):
        synth_check.cell_count(LOG.replace("0 problems", "2 problems"), "dll_stepper")
    with pytest.raises(synth_check.SynthesisError):
        synth_check.cell_count(LOG + "        1   sky130_fd_sc_hd__dlxtp_1\n", "dll_stepper")
    with pytest.raises(synth_check.SynthesisError):
        synth_check.cell_count(LOG, "dll_sequencer")
    with pytest.raises(synth_check.SynthesisError):
        synth_check.cell_count(LOG.replace("139 cells", ""), "dll_stepper")


def test_every_module_synthesises():
    liberty = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", synth_check.LIBERTY)
    counts = {module: synth_check.synthesise(module, liberty) for module in synth_check.MODULES}
    assert counts["dll_sync"] == 2
    assert counts["dll_logic"] > counts["dll_sequencer"] + counts["dll_registers"] + 4 * counts["dll_stepper"] // 2
