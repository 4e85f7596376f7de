import klayout.db as db
import pytest

from conftest import figures, run_command

METAL1, METAL3, TOPMETAL2, INDUCTOR = (8, 0), (30, 0), (134, 0), (27, 0)


def write_layout(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def measure(tmp_path, boxes, top="top"):
    result = run_command("wide_spacing.py", write_layout(tmp_path / "block.gds", boxes), top)
    return result, figures(result.stdout) if result.stdout else {}


def two_lines(layer, lower, upper, space, run=3.0):
    # a line of height lower, then one of height upper above it, facing over a run
    return [(layer, 0, 0, run, lower), (layer, 0, lower + space, run, lower + space + upper)]


def test_wide_pair_below_the_space_is_one_place(tmp_path):
    result, counts = measure(tmp_path, two_lines(METAL3, 0.7, 1.4, 0.225))
    assert result.returncode == 1
    assert counts["M3.e"] == 1
    assert sum(counts.values()) == 1
    assert "M3.e at (1.500, 0.812)" in result.stderr


def test_space_at_the_limit_passes(tmp_path):
    result, counts = measure(tmp_path, two_lines(METAL3, 0.7, 1.4, 0.24))
    assert result.returncode == 0, result.stderr
    assert counts["M3.e"] == 0


def test_one_wide_line_is_enough_in_either_order(tmp_path):
    for lower, upper in ((0.2, 0.5), (0.5, 0.2)):
        result, counts = measure(tmp_path, two_lines(METAL3, lower, upper, 0.225))
        assert counts["M3.e"] == 1, (lower, upper)


def test_lines_not_wider_than_the_width_pass(tmp_path):
    result, counts = measure(tmp_path, two_lines(METAL3, 0.39, 0.39, 0.225))
    assert result.returncode == 0
    assert counts["M3.e"] == 0
    result, counts = measure(tmp_path, two_lines(METAL3, 0.39, 0.40, 0.225))
    assert counts["M3.e"] == 1


def test_run_must_exceed_one_micron(tmp_path):
    result, counts = measure(tmp_path, two_lines(METAL3, 0.7, 0.7, 0.225, run=1.0))
    assert counts["M3.e"] == 0
    result, counts = measure(tmp_path, two_lines(METAL3, 0.7, 0.7, 0.225, run=1.1))
    assert counts["M3.e"] == 1


def test_metal1_has_its_own_space(tmp_path):
    result, counts = measure(tmp_path, two_lines(METAL1, 0.31, 0.31, 0.215))
    assert counts["M1.e"] == 1
    result, counts = measure(tmp_path, two_lines(METAL1, 0.31, 0.31, 0.22))
    assert counts["M1.e"] == 0


def test_very_wide_lines_need_more_space(tmp_path):
    boxes = two_lines(METAL3, 11.0, 11.0, 0.5, run=12.0)
    result, counts = measure(tmp_path, boxes)
    assert (counts["M3.f"], counts["M3.e"]) == (1, 0)
    result, counts = measure(tmp_path, two_lines(METAL3, 11.0, 11.0, 0.6, run=12.0))
    assert counts["M3.f"] == 0
    result, counts = measure(tmp_path, two_lines(METAL3, 11.0, 11.0, 0.5, run=9.0))
    assert counts["M3.f"] == 0


def test_topmetal2_outside_an_inductor(tmp_path):
    boxes = two_lines(TOPMETAL2, 6.0, 6.0, 4.0, run=60.0)
    result, counts = measure(tmp_path, boxes)
    assert counts["TM2.bR"] == 1
    result, counts = measure(tmp_path, boxes + [(INDUCTOR, -1, -1, 61, 17)])
    assert counts["TM2.bR"] == 0


def test_missing_file_fails(tmp_path):
    result = run_command("wide_spacing.py", tmp_path / "none.gds", "top")
    assert result.returncode == 1
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    (tmp_path / "block.gds").write_bytes(b"\x00\x06\x00\x02garbled layout")
    result = run_command("wide_spacing.py", tmp_path / "block.gds", "top")
    assert result.returncode == 1
    assert result.stdout == ""


def test_missing_cell_or_metal_fails(tmp_path):
    result, counts = measure(tmp_path, two_lines(METAL3, 0.7, 1.4, 0.3), top="other")
    assert result.returncode == 1
    assert counts == {}
    result, counts = measure(tmp_path, [((1, 0), 0, 0, 2, 2)])
    assert result.returncode == 1
    assert counts == {}


@pytest.mark.parametrize("arguments", [(), ("block.gds",)])
def test_wrong_arguments_fail(arguments):
    result = run_command("wide_spacing.py", *arguments)
    assert result.returncode == 1
    assert result.stdout == ""
