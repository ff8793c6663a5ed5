"""Count reading of the logic benches, and the cell netlister."""

import pathlib
import sys

import pytest

from conftest import ROOT
import logic

sys.path.insert(0, str(ROOT / "rtl"))
import cells_to_spice  # noqa: E402

LIBRARY = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

NETLIST = """module toy(clk, d, q);
  input clk;
  input [1:0] d;
  output [1:0] q;
  wire _0_;
  sg13g2_inv_1 _1_ (
    .A(d[1]),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(q[1]),
    .RESET_B(d[0])
  );
endmodule
"""


# Counts

def test_count_is_read():
    assert logic.count("failures = 3\nlogic bench done\n", "failures", "logic bench done") == 3


@pytest.mark.parametrize("log", [
    "failures = 0\n",
    "logic bench done\n",
    "failures = 0\nfailures = 0\nlogic bench done\n",
    "failures = x\nlogic bench done\n",
    "failures = -1\nlogic bench done\n",
])
def test_incomplete_or_garbled_log_fails(log):
    with pytest.raises(logic.LogicError):
        logic.count(log, "failures", "logic bench done")


# Cell netlist

def test_cells_in_pin_order():
    text, count = cells_to_spice.convert(NETLIST, LIBRARY)
    lines = text.strip().split("\n")
    assert count == 2
    assert lines[0] == ".subckt toy clk d1 d0 q1 q0 vdd vss"
    assert lines[1] == "x1 _0_ d1 vdd vss sg13g2_inv_1"
    assert lines[2] == "x2 q1 clk _0_ d0 vdd vss sg13g2_dfrbpq_1"


@pytest.mark.parametrize("change, message", [
    (("sg13g2_inv_1 _1_", "sg13g2_inv_2 _1_"), "not in the standard-cell"),
    (("    .RESET_B(d[0])\n", ""), "not connected"),
    (("    .A(d[1]),\n", "    .A(d[1]),\n    .B(d[0]),\n"), "does not have"),
    (("  wire _0_;\n", "  wire _0_;\n  assign q[0] = d[0];\n"), "assign"),
    (("    .A(d[1]),", "    .A(d[1] & d[0]),"), "unexpected net"),
])
def test_broken_cell_netlist_fails(change, message):
    with pytest.raises(cells_to_spice.NetlistError, match=message):
        cells_to_spice.convert(NETLIST.replace(*change), LIBRARY)
