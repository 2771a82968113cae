# ==================================================================
# test_seq_equiv.py  Equivalence proof on planted netlist changes
# ==================================================================

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GATES = os.path.join(ROOT, "build", "seq", "daysine_seq.v")
SCRIPT = os.path.join(ROOT, "scripts", "seq_equiv.sh")


@pytest.fixture(scope="module")
def netlist():
    if not os.path.exists(GATES):
        pytest.fail(f"{GATES} is missing: run make seq first")
    with open(GATES) as file:
        return file.read()


def prove(folder, text):
    path = folder / "gates.v"
    path.write_text(text)
    return subprocess.run(["bash", SCRIPT, str(path), str(folder / "proof")], capture_output=True, text=True)


def first_cell(text, cell):
    """Span of the first instance of a cell, up to its closing parenthesis."""
    match = re.search(rf"^\s*sky130_fd_sc_hd__{cell} \w+ \((.*?)\);", text, re.MULTILINE | re.DOTALL)
    assert match, f"no {cell} in the netlist"
    return match.span()


def changed(text, cell, replacements):
    start, end = first_cell(text, cell)
    block = text[start:end]
    for old, new in replacements:
        assert old in block
        block = block.replace(old, new)
    return text[:start] + block + text[end:]


def test_netlist_is_proven(tmp_path, netlist):
    run = prove(tmp_path, netlist)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "25 registers, 0 differences" in run.stdout


def test_changed_gate_fails(tmp_path, netlist):
    # a nand that becomes an and
    text = changed(netlist, "nand2_1", [("nand2_1", "and2_1"), (".Y(", ".X(")])
    run = prove(tmp_path, text)
    assert run.returncode == 1
    assert "Failed to prove equivalence of partition" in run.stdout


def test_changed_edge_fails(tmp_path, netlist):
    # a rising-edge flop that becomes a falling-edge one, same logic
    text = changed(netlist, "dfrtp_1", [("dfrtp_1", "dfrtn_1"), (".CLK(", ".CLK_N(")])
    run = prove(tmp_path, text)
    assert run.returncode == 1
    assert re.search(r"takes the rising edge in the RTL, the falling in the netlist", run.stdout)


def test_cell_without_function_fails(tmp_path, netlist):
    text = changed(netlist, "nand2_1", [("nand2_1", "dlclkp_1"), (".A(", ".GATE("), (".B(", ".CLK("),
                                        (".Y(", ".GCLK(")])
    run = prove(tmp_path, text)
    assert run.returncode == 1


def test_missing_netlist_fails(tmp_path):
    run = subprocess.run(["bash", SCRIPT, str(tmp_path / "absent.v"), str(tmp_path / "proof")],
                         capture_output=True, text=True)
    assert run.returncode == 1
