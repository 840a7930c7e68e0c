import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV, PSD, NSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 0), (7, 21), (31, 0), (46, 21)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2, IND = (134, 0), (27, 0)

COUNTS = ["lu_b_violations", "metal1_wide_space_violations", "metal1_10um_space_violations",
          "metal2_5_wide_space_violations", "metal2_5_10um_space_violations", "topmetal2_wide_space_violations"]


def draw(tmp_path, boxes, name="case.gds", cells=None):
    layout = db.Layout()
    layout.dbu = 0.001
    for cell_name, cell_boxes in ({"top": boxes} if cells is None else cells).items():
        cell = layout.create_cell(cell_name)
        for layer, x1, y1, x2, y2 in cell_boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return path


def run(path, *options, environment=None):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True,
                            text=True, env=environment, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match[1]] = float(match[2])
    return result, figures


def measured(path, *options):
    result, figures = run(path, *options)
    assert result.returncode == 0, result.stderr
    assert set(COUNTS) <= set(figures) <= set(COUNTS) | {"lu_b_worst_um"}
    for line in result.stdout.splitlines():
        assert re.fullmatch(r"\w+ = [\d.]+|(LU\.b|M1\.[ef]|Mn\.[ef]|TM2\.bR): [^=]+", line), line
    return figures, result.stdout


def fails(path, *options, environment=None):
    result, figures = run(path, *options, environment=environment)
    assert result.returncode != 0
    assert not figures, result.stdout
    assert result.stderr.strip()
    return result.stderr


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


# LU.b

# a tie to the right of a 2 um N+ square, its near edge at the distance given
@pytest.mark.parametrize("distance, count", [(7.0, 0), (20.0, 0), (20.05, 1), (27.0, 1)],
                         ids=["clean", "exactly_20um_passes", "20_05um_fails", "far_n_plus"])
def test_lu_b_tie_distance(tmp_path, distance, count):
    figures, text = measured(draw(tmp_path, n_plus(0, 0, 2, 2) + tie(distance, 0, distance + 2, 2)))
    assert figures["lu_b_violations"] == count
    assert figures["lu_b_worst_um"] == pytest.approx(distance, abs=0.01)
    assert ("LU.b: N+ at (0.000, 0.000) to" in text) == bool(count)


@pytest.mark.parametrize("rise, worst, count", [(15.9, 19.92, 0), (16.1, 20.08, 1)])
def test_lu_b_diagonal_is_euclidean(tmp_path, rise, worst, count):
    figures, _ = measured(draw(tmp_path, n_plus(0, 0, 1, 1) + tie(12, rise, 14, rise + 2)))
    assert figures["lu_b_violations"] == count
    assert figures["lu_b_worst_um"] == pytest.approx(worst, abs=0.01)


@pytest.mark.xfail(strict=True, reason="the reach is a 256-sided polygon inscribed in the 20 um circle, so a corner "
                   "exactly 20 um away on a diagonal leaves a sliver of about 2 nm and is counted")
def test_lu_b_diagonal_exactly_20um_passes(tmp_path):
    figures, _ = measured(draw(tmp_path, n_plus(0, 0, 1, 1) + tie(12, 16, 14, 18)))
    assert figures["lu_b_violations"] == 0


def test_lu_b_every_part_of_a_long_n_plus(tmp_path):
    figures, _ = measured(draw(tmp_path, n_plus(0, 0, 40, 1) + tie(-2, 0, -1, 1)))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(41.0, abs=0.01)


def test_lu_b_ties_at_both_ends(tmp_path):
    figures, _ = measured(draw(tmp_path, n_plus(0, 0, 36, 1) + tie(-2, 0, -1, 1) + tie(37, 0, 38, 1)))
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.01)


@pytest.mark.parametrize("mirror", [False, True])
def test_lu_b_worst_of_two_in_both_orders(tmp_path, mirror):
    boxes = n_plus(-8, 0, -6, 1) + tie(-0.5, 0, 0.5, 1) + n_plus(13, 0, 15, 1)
    if mirror:
        boxes = [(layer, -x2, y1, -x1, y2) for layer, x1, y1, x2, y2 in reversed(boxes)]
    figures, _ = measured(draw(tmp_path, boxes))
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == pytest.approx(14.5, abs=0.01)


def test_lu_b_n_plus_in_nwell_is_not_checked(tmp_path):
    boxes = n_plus(0, 0, 2, 2) + [(NWELL, -1, -1, 3, 3)] + n_plus(40, 0, 42, 2) + tie(45, 0, 47, 2)
    figures, _ = measured(draw(tmp_path, boxes))
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == pytest.approx(5.0, abs=0.01)


def test_lu_b_p_plus_in_nwell_is_no_tie(tmp_path):
    boxes = n_plus(0, 0, 2, 2) + tie(4, 0, 6, 2) + [(NWELL, 3, -1, 7, 3)] + tie(30, 0, 32, 2)
    figures, _ = measured(draw(tmp_path, boxes))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(30.0, abs=0.01)


def test_lu_b_nsd_over_psd_is_n_plus(tmp_path):
    boxes = n_plus(0, 0, 2, 2) + tie(5, 0, 7, 2) + [(NSD, 4.8, -0.2, 7.2, 2.2)] + tie(30, 0, 32, 2)
    figures, _ = measured(draw(tmp_path, boxes))
    assert figures["lu_b_violations"] == 2
    assert figures["lu_b_worst_um"] == pytest.approx(30.0, abs=0.01)


def test_lu_b_nsd_block_and_pwell_block_are_not_checked(tmp_path):
    boxes = (n_plus(0, 0, 2, 2) + [(NSD_BLOCK, -0.2, -0.2, 2.2, 2.2)] + n_plus(0, 10, 2, 12)
             + [(PWELL_BLOCK, -1, 9, 3, 13)] + n_plus(40, 0, 42, 2) + tie(44, 0, 46, 2))
    figures, _ = measured(draw(tmp_path, boxes))
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == pytest.approx(4.0, abs=0.01)


def test_lu_b_without_a_tie_gives_no_worst(tmp_path):
    figures, text = measured(draw(tmp_path, n_plus(0, 0, 2, 2) + n_plus(5, 0, 7, 2)))
    assert figures["lu_b_violations"] == 2
    assert "lu_b_worst_um" not in figures
    assert "no substrate tie" in text


def test_lu_b_without_n_plus_gives_no_worst(tmp_path):
    figures, _ = measured(draw(tmp_path, tie(0, 0, 2, 2)))
    assert figures["lu_b_violations"] == 0
    assert "lu_b_worst_um" not in figures


# wide-line spacing

def pair(layer, wide, gap, run_length=5.0, narrow=0.2, below=True):
    lines = [(layer, 0, 0, 5, wide), (layer, 1, wide + gap, 1 + run_length, wide + gap + narrow)]
    if not below:
        lines = [(layer, x1, -y2, x2, -y1) for layer, x1, y1, x2, y2 in lines]
    return lines


@pytest.mark.parametrize("wide, gap, count", [(0.31, 0.22, 0), (0.31, 0.215, 1), (0.30, 0.21, 0),
                                              (0.2, 0.19, 0), (0.5, 0.1, 1)])
def test_metal1_wide_space(tmp_path, wide, gap, count):
    figures, _ = measured(draw(tmp_path, pair(METAL[1], wide, gap)))
    assert figures["metal1_wide_space_violations"] == count
    assert figures["metal2_5_wide_space_violations"] == 0


@pytest.mark.parametrize("below", [True, False])
def test_metal1_wide_space_either_side(tmp_path, below):
    figures, text = measured(draw(tmp_path, pair(METAL[1], 0.31, 0.215, below=below)))
    assert figures["metal1_wide_space_violations"] == 1
    assert "M1.e: Metal1 space 0.215 um over a run of 4.000 um" in text


@pytest.mark.parametrize("run_length, count", [(1.0, 0), (1.05, 1)])
def test_metal1_wide_space_run(tmp_path, run_length, count):
    figures, _ = measured(draw(tmp_path, pair(METAL[1], 0.31, 0.215, run_length=run_length)))
    assert figures["metal1_wide_space_violations"] == count


@pytest.mark.parametrize("start, count", [(4.1, 0), (3.95, 1)])
def test_metal1_wide_space_run_past_the_end(tmp_path, start, count):
    boxes = [(METAL[1], 0, 0, 5, 0.31), (METAL[1], start, 0.525, 10, 0.725)]
    figures, _ = measured(draw(tmp_path, boxes))
    assert figures["metal1_wide_space_violations"] == count


def test_metal1_short_wide_part(tmp_path):
    boxes = [(METAL[1], 0, 0, 0.8, 0.31), (METAL[1], 0.8, 0.05, 5, 0.25), (METAL[1], 0, 0.525, 5, 0.725)]
    figures, _ = measured(draw(tmp_path, boxes))
    assert figures["metal1_wide_space_violations"] == 0


def test_metal1_line_end_is_no_run(tmp_path):
    boxes = [(METAL[1], 0, 0, 5, 0.31), (METAL[1], 2, 0.525, 2.2, 3)]
    figures, _ = measured(draw(tmp_path, boxes))
    assert figures["metal1_wide_space_violations"] == 0


def test_metal1_notch_in_one_shape(tmp_path):
    boxes = [(METAL[1], 0, 0, 5, 0.31), (METAL[1], 0, 0.5, 5, 0.81), (METAL[1], 5, 0, 5.31, 0.81)]
    figures, _ = measured(draw(tmp_path, boxes))
    assert figures["metal1_wide_space_violations"] == 1


def test_metal1_two_violations(tmp_path):
    boxes = [(METAL[1], 0, 0, 5, 0.31), (METAL[1], 0, 0.525, 5, 0.725), (METAL[1], 0, -0.415, 5, -0.215)]
    figures, _ = measured(draw(tmp_path, boxes))
    assert figures["metal1_wide_space_violations"] == 2


@pytest.mark.parametrize("level", [2, 3, 4, 5])
@pytest.mark.parametrize("wide, gap, count", [(0.40, 0.24, 0), (0.40, 0.235, 1), (0.39, 0.235, 0)])
def test_metal2_5_wide_space(tmp_path, level, wide, gap, count):
    figures, _ = measured(draw(tmp_path, pair(METAL[level], wide, gap)))
    assert figures["metal2_5_wide_space_violations"] == count
    assert figures["metal1_wide_space_violations"] == 0


@pytest.mark.parametrize("level, name", [(1, "metal1_10um_space_violations"), (3, "metal2_5_10um_space_violations")])
@pytest.mark.parametrize("wide, gap, run_length, count", [(10.05, 0.6, 15, 0), (10.05, 0.55, 15, 1),
                                                          (10.0, 0.55, 15, 0), (10.05, 0.55, 10.0, 0),
                                                          (10.05, 0.55, 10.05, 1)])
def test_10um_space(tmp_path, level, name, wide, gap, run_length, count):
    boxes = [(METAL[level], 0, 0, 20, wide), (METAL[level], 1, wide + gap, 1 + run_length, wide + gap + 1)]
    figures, _ = measured(draw(tmp_path, boxes))
    assert figures[name] == count
    assert figures["metal1_wide_space_violations"] + figures["metal2_5_wide_space_violations"] == 0


@pytest.mark.parametrize("wide, gap, run_length, count", [(5.05, 5.0, 55, 0), (5.05, 4.9, 55, 1),
                                                          (5.0, 4.9, 55, 0), (5.05, 4.9, 50, 0),
                                                          (5.05, 4.9, 50.05, 1)])
def test_topmetal2_wide_space(tmp_path, wide, gap, run_length, count):
    boxes = [(TOPMETAL2, 0, 0, 60, wide), (TOPMETAL2, 2, wide + gap, 2 + run_length, wide + gap + 2)]
    figures, _ = measured(draw(tmp_path, boxes))
    assert figures["topmetal2_wide_space_violations"] == count


def test_topmetal2_not_checked_in_ind(tmp_path):
    boxes = [(TOPMETAL2, 0, 0, 60, 5.05), (TOPMETAL2, 2, 9.95, 57, 11.95), (IND, -1, -1, 61, 13)]
    figures, _ = measured(draw(tmp_path, boxes))
    assert figures["topmetal2_wide_space_violations"] == 0


# inputs that cannot be measured

def test_missing_file(tmp_path):
    assert "no GDS" in fails(tmp_path / "absent.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes((index * 37 + 11) % 256 for index in range(4000)))
    fails(path)


def test_truncated_gds(tmp_path):
    path = draw(tmp_path, n_plus(0, 0, 2, 2) + tie(5, 0, 7, 2))
    path.write_bytes(path.read_bytes()[:150])
    fails(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    fails(path)


def test_no_top_cell(tmp_path):
    assert "no top cell" in fails(draw(tmp_path, [], cells={}))


def test_several_top_cells(tmp_path):
    path = draw(tmp_path, [], cells={"one": n_plus(0, 0, 2, 2), "two": tie(0, 0, 2, 2)})
    assert "several top cells" in fails(path)
    figures, _ = measured(path, "--top", "one")
    assert figures["lu_b_violations"] == 1
    assert "no cell three" in fails(path, "--top", "three")


def test_empty_top_cell(tmp_path):
    assert "empty" in fails(draw(tmp_path, []))


def test_nothing_on_checked_layers(tmp_path):
    fails(draw(tmp_path, [((5, 0), 0, 0, 1, 1)]))


def test_unknown_kit(tmp_path):
    fails(draw(tmp_path, n_plus(0, 0, 2, 2)), "--kit", "nokit")


@pytest.mark.parametrize("text", ["<layer-properties><properties><name>Activ.drawing</name>"
                                  "<source>1/0</source></properties></layer-properties>",
                                  "<layer-properties><properties><name>Activ.dra"])
def test_layer_map_problem(tmp_path, text):
    tech = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    tech.mkdir(parents=True)
    (tech / "sg13g2.lyp").write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "kit"))
    fails(draw(tmp_path, n_plus(0, 0, 2, 2)), environment=environment)
