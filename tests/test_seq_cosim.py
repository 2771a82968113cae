# ==================================================================
# test_seq_cosim.py  Pin order of the sequencer logic view
# ==================================================================

import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GATES = os.path.join(ROOT, "build", "seq", "daysine_seq.v")

# groups s1 to s4 closed in step k of a half period, s1 first
SELECT = ["1111", "0111", "0011", "0001", "0001", "0011", "0111", "1111"]


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    if not os.path.exists(GATES):
        pytest.fail(f"{GATES} is missing: run make seq first")
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    binary = tmp_path_factory.mktemp("seq") / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "seq_pins_tb",
                    "-o", str(binary), os.path.join(ROOT, "tests", "seq_pins_tb.v"),
                    os.path.join(ROOT, "benches", "seq_cosim.v"), GATES,
                    os.path.join(kit, "primitives.v"), os.path.join(kit, "sky130_fd_sc_hd.v")],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    rows = [line.split() for line in run.stdout.splitlines() if line[:1].isdigit()]
    assert len(rows) == 48
    return rows


def test_wake_then_steps_in_order(trace):
    # rows are taken late in p2, where the stage-1 transfer of step k
    # sees its selection and polarity; step 0 is the first row after
    # hold1 falls
    first = next(index for index, row in enumerate(trace) if row[3][0] == "0")
    assert first == 14
    for step, row in enumerate(trace[first:first + 32]):
        assert row[1] == SELECT[step % 8], (step, row)
        assert row[2] == str((step // 8) % 2), (step, row)


def test_gain_bits_in_order(trace):
    ready = [row for row in trace if row[5] == "1"]
    assert ready, "ready never rises"
    assert all(row[4] == "100" for row in ready)
