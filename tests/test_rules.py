import subprocess
import sys

import klayout.db as db
import pytest

from weitrak_rules import LayoutError, check_cell

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sample")
    for (layer, datatype), (x1, y1, x2, y2) in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def results(path):
    return {result.rule: result for result in check_cell(path)[1]}


def nmos(x, y):
    return ((1, 0), (x, y, x + 2, y + 1))


def tie(x, y):
    return [((1, 0), (x, y, x + 1, y + 1)), ((14, 0), (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def metal(layer, x1, y1, x2, y2):
    return ((layer, 0), (x1, y1, x2, y2))


def test_tie_within_reach(tmp_path):
    found = results(draw(tmp_path / "a.gds", [nmos(0, 0)] + tie(12, 0)))
    assert found["LU.b"].passed


def test_tie_out_of_reach_known_distance(tmp_path):
    found = results(draw(tmp_path / "a.gds", [nmos(0, 0)] + tie(32, 0)))
    assert not found["LU.b"].passed
    assert found["LU.b"].worst_um == pytest.approx(32.0, abs=0.05)


def test_no_tie_at_all(tmp_path):
    found = results(draw(tmp_path / "a.gds", [nmos(0, 0)]))
    assert not found["LU.b"].passed


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_area_is_worst(tmp_path, order):
    areas = [nmos(-25, 0), nmos(-40, 0)][::order]
    found = results(draw(tmp_path / "a.gds", areas + tie(0, 0)))
    assert found["LU.b"].violations == 2
    assert found["LU.b"].worst_um == pytest.approx(40.0, abs=0.05)


def test_n_area_in_a_well_needs_no_tie(tmp_path):
    shapes = [nmos(0, 0), ((31, 0), (-2, -2, 4, 3))] + tie(60, 0)
    assert results(draw(tmp_path / "a.gds", shapes))["LU.b"].passed


def test_wide_metal1_too_close(tmp_path):
    found = results(draw(tmp_path / "a.gds", [metal(8, 0, 0, 5, 1), metal(8, 0, 1.2, 5, 1.4)]))
    assert not found["M1.e"].passed
    assert found["M1.e"].worst_um == pytest.approx(0.2, abs=1e-3)


def test_wide_metal1_spaced(tmp_path):
    found = results(draw(tmp_path / "a.gds", [metal(8, 0, 0, 5, 1), metal(8, 0, 1.25, 5, 1.45)]))
    assert found["M1.e"].passed


def test_narrow_lines_and_short_runs_pass(tmp_path):
    narrow = [metal(8, 0, 0, 5, 0.28), metal(8, 0, 0.48, 5, 0.76)]
    short = [metal(10, 0, 0, 5, 1), metal(10, 2, 1.2, 2.9, 1.4)]
    found = results(draw(tmp_path / "a.gds", narrow + short))
    assert found["M1.e"].passed and found["M2.e"].passed


@pytest.mark.parametrize("order", [1, -1])
def test_closest_space_is_worst(tmp_path, order):
    neighbours = [metal(30, 0, 1.21, 5, 1.41), metal(30, 0, -0.43, 5, -0.23)][::order]
    found = results(draw(tmp_path / "a.gds", [metal(30, 0, 0, 5, 1)] + neighbours))
    assert found["M3.e"].violations == 2
    assert found["M3.e"].worst_um == pytest.approx(0.21, abs=1e-3)


def test_very_wide_metal_needs_more_space(tmp_path):
    found = results(draw(tmp_path / "a.gds", [metal(50, 0, 0, 12, 12), metal(50, 0, 12.5, 12, 13)]))
    assert found["M4.e"].passed
    assert not found["M4.f"].passed
    assert found["M4.f"].worst_um == pytest.approx(0.5, abs=1e-3)


def test_top_metal2(tmp_path):
    near = [metal(134, 0, 0, 60, 6), metal(134, 0, 10, 60, 12)]
    assert not results(draw(tmp_path / "a.gds", near))["TM2.bR"].passed
    far = [metal(134, 0, 0, 60, 6), metal(134, 0, 11, 60, 13)]
    assert results(draw(tmp_path / "b.gds", far))["TM2.bR"].passed


def test_missing_layout_fails(tmp_path):
    with pytest.raises(LayoutError):
        check_cell(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a layout at all")
    with pytest.raises(LayoutError):
        check_cell(path)


def test_command_exit_codes(tmp_path):
    clean = draw(tmp_path / "clean.gds", [nmos(0, 0)] + tie(5, 0))
    dirty = draw(tmp_path / "dirty.gds", [nmos(0, 0)] + tie(30, 0))
    run = lambda *paths: subprocess.run([sys.executable, "-m", "weitrak_rules", *map(str, paths)],
                                        cwd=ROOT, capture_output=True, text=True)
    assert run(clean).returncode == 0
    dirty_run = run(dirty)
    assert dirty_run.returncode == 1 and "LU.b violated" in dirty_run.stdout
    assert run(tmp_path / "none.gds").returncode == 2
    assert run().returncode == 2
