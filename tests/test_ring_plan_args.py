"""The ring floorplan is named, never guessed: a misspelt plan (argument or ADRO_RING_PLAN) is an
error, not a silent build of the 'row' floorplan under another name. No layout is built (< 5 s)."""
import os
import subprocess
import sys

import pytest

from ringvco import layout, pex


def test_unknown_plan_is_refused_before_building():
    with pytest.raises(ValueError, match="ring floorplan 'ovr'"):
        layout.build_ring(name="ring_ovr", plan="ovr")


def test_ring_caps_cli_refuses_unknown_plan(capsys):
    assert pex.main(["ring-caps", "ovr"]) == 1
    assert "ring floorplan" in capsys.readouterr().err


def test_env_plan_misspelt_fails_at_import():
    env = dict(os.environ, ADRO_RING_PLAN="rows")
    p = subprocess.run([sys.executable, "-c", "import ringvco.layout"], env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0 and "ADRO_RING_PLAN='rows'" in p.stderr


def test_matched_routing_needs_drops():
    """The matched-routing verdict on a hand-made result: eight equal shielded nodes pass;
    the same with no drop found on any node (a wrong via layer) must not."""
    from ringvco import verify
    node = dict(track_len=34.2, track_w=0.26, drops=[9.2, 9.2, 9.2], vias_per_drop=[2, 2, 2],
                gap_above=0.94, gap_below=0.94, phase_above=False, phase_below=False)
    pr = {p: dict(node) for p in layout.PHASES}
    assert verify.phase_routing_matched(pr)
    assert not verify.phase_routing_matched({p: dict(node, drops=[], vias_per_drop=[]) for p in pr})
    assert not verify.phase_routing_matched({p: dict(node, vias_per_drop=[0, 0, 0]) for p in pr})
