# ==================================================================
# test_edges.py  Register clock edges against the RTL
# ==================================================================

import os
import subprocess

import pytest

from daysine import edges

LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                       "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")

RTL = """
module pair (input clk, input d, output reg [2:1] q);
    always @(posedge clk) q[1] <= d;
    always @(negedge clk) q[2] <= q[1];
endmodule
"""

# q[2] on a rising-edge cell behind an inverter, q[1] behind a clock buffer
GATES = """
module pair (clk, d, q);
    input clk; input d; output [2:1] q;
    wire clk_b, clk_n;
    sky130_fd_sc_hd__clkbuf_1 buffer (.A(clk), .X(clk_b));
    sky130_fd_sc_hd__clkinv_1 inverter (.A(clk), .Y(clk_n));
    sky130_fd_sc_hd__dfxtp_1 first (.CLK(clk_b), .D(d), .Q(q[1]));
    sky130_fd_sc_hd__dfxtp_1 second (.CLK(clk_n), .D(q[1]), .Q(q[2]));
endmodule
"""


def to_json(folder, name, source, liberty):
    verilog = folder / f"{name}.v"
    verilog.write_text(source)
    output = folder / f"{name}.json"
    read = f"read_liberty -ignore_miss_func {LIBERTY}; " if liberty else ""
    subprocess.run(["yosys", "-q", "-p", f"{read}read_verilog {verilog}; prep -top pair -flatten; techmap; "
                    f"opt_clean; write_json {output}"], check=True, capture_output=True)
    return str(output)


def run(capsys, gold, gate):
    code = edges.main([gold, gate, "--top", "pair"])
    return code, capsys.readouterr().out


def test_same_edges_pass(tmp_path, capsys):
    gold = to_json(tmp_path, "rtl", RTL, False)
    gate = to_json(tmp_path, "gates", GATES, True)
    code, printed = run(capsys, gold, gate)
    assert code == 0, printed
    assert "2 registers, 0 differences" in printed


@pytest.mark.parametrize("old, new", [
    (".CLK(clk_n), .D(q[1])", ".CLK(clk_b), .D(q[1])"),
    (".CLK(clk_b), .D(d)", ".CLK(clk_n), .D(d)"),
])
def test_swapped_edge_fails(tmp_path, capsys, old, new):
    gold = to_json(tmp_path, "rtl", RTL, False)
    gate = to_json(tmp_path, "gates", GATES.replace(old, new), True)
    code, printed = run(capsys, gold, gate)
    assert code == 1
    assert "1 differences" in printed


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_sc_hd__clkbuf_1 buffer (.A(clk), .X(clk_b));",
     "sky130_fd_sc_hd__and2_1 buffer (.A(clk), .B(d), .X(clk_b));",
     "clocked by an internal net"),
    ("sky130_fd_sc_hd__dfxtp_1 second (.CLK(clk_n), .D(q[1]), .Q(q[2]));",
     "assign q[2] = q[1];",
     "2 registers in the RTL, 1 in the netlist"),
])
def test_changed_register_structure_fails(tmp_path, capsys, old, new, message):
    gold = to_json(tmp_path, "rtl", RTL, False)
    assert old in GATES
    gate = to_json(tmp_path, "gates", GATES.replace(old, new), True)
    code, printed = run(capsys, gold, gate)
    assert code == 1
    assert message in printed


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    gold = to_json(tmp_path, "rtl", RTL, False)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"modules\": ")
    assert edges.main([gold, str(tmp_path / "absent.json"), "--top", "pair"]) == 1
    assert edges.main([gold, str(garbled), "--top", "pair"]) == 1
    assert edges.main([gold, gold, "--top", "other"]) == 1
