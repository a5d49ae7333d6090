"""The tests' shared runner (tests/blocks.py): copies that are one circuit run once, every other
copy runs, and a bug whose edit left the text unchanged is taken for its control (and then fails
its own test, which expects a failing verdict)."""
import blocks


def _w(p, head, text):
    p.write_text(head + "\n" + text)
    return p


def test_controls_of_one_circuit_share_the_first_run(tmp_path):
    a = _w(tmp_path / "a.spice", "* TEST CONTROL of maker A", "X1 a b c\n")
    b = _w(tmp_path / "b.spice", "* TEST CONTROL of maker B", "X1 a b c\n")
    bug = _w(tmp_path / "bug.spice", "* DELIBERATE TEST BUG", "X1 a c b\n")
    for order in ((("a", a), ("b", b), ("bug", bug)), (("b", b), ("bug", bug), ("a", a))):
        copies = dict(order)
        first = blocks.first_of_circuit(copies)
        lead = order[0][0] if order[0][0] != "bug" else order[1][0]
        assert first["bug"] == "bug"
        assert first["a"] == first["b"] == lead
        ran = []
        out = blocks.one_run_per_circuit(copies, lambda k: ran.append(k) or f"run {k}", extra=["x"])
        assert sorted(ran) == sorted([lead, "bug", "x"]), ran
        assert out["a"] == out["b"] == (lead, f"run {lead}")
        assert out["bug"] == ("bug", "run bug") and out["x"] == ("x", "run x")


def test_a_bug_left_unedited_is_one_circuit_with_its_control(tmp_path):
    ctl = _w(tmp_path / "c.spice", "* TEST CONTROL", "X1 a b c\n")
    bug = _w(tmp_path / "b.spice", "* DELIBERATE TEST BUG (edit not applied)", "X1 a b c\n")
    assert blocks.first_of_circuit({"control": ctl, "bug": bug})["bug"] == "control"


def test_side_by_side_keeps_the_order(monkeypatch):
    monkeypatch.setenv("JOBS", "3")
    import time
    out = blocks.side_by_side(lambda k: (time.sleep(0.01 * (5 - k)), k)[1], range(5))
    assert out == [0, 1, 2, 3, 4]
