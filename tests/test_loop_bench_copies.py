"""The loop-gain benches repeat the limiter's and the bias's netlists; they must not drift from the cells."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def devices(text):
    """Instance name -> (model, sizes) for kit devices and plain capacitors."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        name = words[0].upper()
        if name.startswith("X"):
            models = [i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if models:
                found[name] = (words[models[0]], tuple(words[models[0] + 1:]))
        elif name.startswith("C"):
            found[name] = ("C", (words[3],))
    return found


def cell_body(text, cell):
    start = text.index(f".subckt {cell}")
    return text[start:text.index(".ends", start)]


def limiter_body(text):
    return cell_body(text, "hunil_limiter")


def test_bench_copy_matches_cell():
    cell = devices(limiter_body((ROOT / "ip/hunil_limiter.spice").read_text()))
    bench = devices((ROOT / "benches/stability.spice").read_text())
    assert {"XCIN", "XRS1", "XRS5", "XRB1", "XRB5", "XCB1", "XCB5", "XLN5"} <= cell.keys()
    for name, device in cell.items():
        assert bench.get(name) == device, name


def test_size_change_is_caught():
    cell = limiter_body((ROOT / "ip/hunil_limiter.spice").read_text())
    lines = cell.splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith("XMN1 "))
    lines[first] += " nf=2"
    assert devices("\n".join(lines)) != devices(cell)


def test_bias_loop_copy_matches_cell():
    cell = devices(cell_body((ROOT / "ip/hunil_bias.spice").read_text(), "hunil_bias"))
    bench = devices((ROOT / "benches/bias_loop.spice").read_text())
    assert {"XM2", "XRA", "XRB", "XCLOOP", "XMS", "XSW_A", "XOFF_SUM", "XOFF_NBIAS", "XEN1N"} <= cell.keys()
    for name, device in cell.items():
        assert bench.get(name) == device, name
