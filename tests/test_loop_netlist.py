"""The loop bench's opened copy of bgr_top against the cell itself."""
from conftest import ROOT

BREAK = {"vinject", "iinject"}


def subckt(path, name):
    lines, inside = [], False
    for raw in path.read_text().lower().splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[:2] == [".subckt", name]:
            inside, ports = True, words[2:]
            continue
        if inside and words[0] == ".ends":
            return ports, lines
        if inside:
            lines.append(words)
    raise AssertionError(f"{path}: no subcircuit {name}")


def closed(lines):
    """The opened netlist with the injection sources taken out and vg_amp joined to vg."""
    return sorted(" ".join("vg" if word == "vg_amp" else word for word in words)
                  for words in lines if words[0] not in BREAK)


def test_loop_copy_matches_bgr_top():
    top_ports, top = subckt(ROOT / "cells/bgr_top.spice", "bgr_top")
    loop_ports, loop = subckt(ROOT / "benches/loop.sp", "bgr_top_loop")
    assert loop_ports == top_ports
    assert closed(loop) == sorted(" ".join(words) for words in top)


def test_loop_copy_is_opened_at_vg():
    _, loop = subckt(ROOT / "benches/loop.sp", "bgr_top_loop")
    amp = [words for words in loop if words[0] == "xamp"]
    assert amp and "vg_amp" in amp[0] and "vg" not in amp[0]
    sources = {words[0]: words[1:3] for words in loop if words[0] in BREAK}
    assert sources == {"vinject": ["vg_amp", "vg"], "iinject": ["vss", "vg_amp"]}


def test_a_changed_cell_is_caught(tmp_path):
    top = (ROOT / "cells/bgr_top.spice").read_text().replace("Cw_vg vg vss 30f", "Cw_vg vg vss 60f")
    changed = tmp_path / "bgr_top.spice"
    changed.write_text(top)
    _, loop = subckt(ROOT / "benches/loop.sp", "bgr_top_loop")
    _, cell = subckt(changed, "bgr_top")
    assert closed(loop) != sorted(" ".join(words) for words in cell)
