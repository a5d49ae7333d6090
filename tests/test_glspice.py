"""Gate-level Verilog -> kit-cell SPICE (ringvco.glspice) on tiny hand-written netlists and a
hand-written cell table: nothing is dropped silently. No PDK file is read, < 1 s."""
import pytest

from ringvco import glspice

CELLS = {"inv_x": ["A", "Y", "VDD", "VSS"], "wire_cell": ["A", "Y", "VDD", "VSS"]}


def _v(tmp_path, body):
    p = tmp_path / "t.v"
    p.write_text(f"module top(a, y);\ninput a;\noutput y;\nwire n1;\n{body}\nendmodule\n")
    return p


def test_cell_named_like_a_keyword_is_an_instance(tmp_path):
    """A cell whose name starts with 'wire'/'input'/'output' was read as a declaration and
    its instance dropped without a word."""
    n = glspice.parse(_v(tmp_path, "wire_cell u1 (.A(a), .Y(n1));\ninv_x u2 (.A(n1), .Y(y));"), "top")
    assert [i[:2] for i in n["insts"]] == [("wire_cell", "u1"), ("inv_x", "u2")]


def test_unknown_statement_is_an_error(tmp_path):
    with pytest.raises(glspice.GLSpiceError, match="unsupported statement"):
        glspice.parse(_v(tmp_path, "always @(posedge a) y <= 1"), "top")


def test_unconnected_input_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(glspice, "kit_outputs", lambda: {"inv_x": {"Y"}})
    with pytest.raises(glspice.GLSpiceError, match="input pin A unconnected"):
        glspice.to_spice(_v(tmp_path, "inv_x u1 (.Y(y));"), tmp_path / "o.spice", top="top", cells=CELLS)
