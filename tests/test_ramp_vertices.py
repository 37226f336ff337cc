# ------------------------------------------------------------------
# test_ramp_vertices.py  supply-ramp breakpoint source of the harness
# ------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ramp_vertices  # noqa: E402


def test_block_spans_the_ramp_every_2_ns():
    lines = ramp_vertices.block()
    vertices = " ".join(line.lstrip("+ ") for line in lines[1:]).rstrip(")").split()
    times = [int(word.rstrip("n")) for word in vertices[0::2]]
    assert lines[0] == "VRMP rmp 0 PWL(0 0"
    assert times[0] == 400 and times[-1] == 1600
    assert all(later - earlier == 2 for earlier, later in zip(times, times[1:]))
    assert set(vertices[1::2]) == {"0"}


def test_harness_holds_the_generated_block():
    assert ramp_vertices.main(["ramp_vertices.py", "--check"]) == 0


def test_changed_or_missing_block_is_found(tmp_path, monkeypatch):
    harness = tmp_path / "harness.spice"
    monkeypatch.setattr(ramp_vertices, "HARNESS", harness)
    lines = ramp_vertices.block()
    harness.write_text("\n".join([lines[0], lines[1].replace("402n", "403n"), *lines[2:]]) + "\n")
    assert ramp_vertices.main(["ramp_vertices.py", "--check"]) == 1
    harness.write_text("* no ramp source\n")
    assert ramp_vertices.main(["ramp_vertices.py", "--check"]) == 1
    harness.write_text("\n".join(lines) + "\n")
    assert ramp_vertices.main(["ramp_vertices.py", "--check"]) == 0
