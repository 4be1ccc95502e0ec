import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"

ACTIV, PSD, METAL1, METAL2 = (1, 0), (14, 0), (8, 0), (10, 0)
TIE = [(PSD, -0.1, -0.1, 1.1, 20.1), (ACTIV, 0, 0, 1, 20)]

DRAW = """
import pya
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for (number, datatype), x1, y1, x2, y2 in {boxes!r}:
    layer = layout.layer(number, datatype)
    top.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))
layout.write({path!r})
"""


def draw(tmp_path, boxes, name="case.gds"):
    path = tmp_path / name
    script = tmp_path / "draw.py"
    script.write_text(DRAW.format(boxes=boxes, path=str(path)))
    subprocess.run(["klayout", "-b", "-r", str(script)], check=True, capture_output=True)
    return path


def rules(path, passive=False):
    env = {"ARRAN_GDS": str(path), "PATH": "/usr/local/bin:/usr/bin:/bin"}
    if passive:
        env["ARRAN_PASSIVE"] = "1"
    result = subprocess.run(["klayout", "-b", "-r", str(RULES)], capture_output=True, text=True,
                            env=env)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, figures, result.stdout + result.stderr


def test_tie_distance_is_the_farthest_point(tmp_path):
    # the far corner of an N+ box from 13 to 14 um, level with the tie's edge at 1 um
    boxes = TIE + [(ACTIV, 13, 9, 14, 10), (METAL1, 0, 30, 5, 30.2)]
    status, figures, log = rules(draw(tmp_path, boxes))
    assert status == 0, log
    assert float(figures["lu_b_max_um"]) == pytest.approx(13.0, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_distance_takes_the_worst_area_in_either_order(tmp_path, order):
    areas = [(ACTIV, 5, 9, 6, 10), (ACTIV, 16, 9, 17, 10)][::order]
    status, figures, log = rules(draw(tmp_path, TIE + areas + [(METAL1, 0, 30, 5, 30.2)]))
    assert status == 0, log
    assert float(figures["lu_b_max_um"]) == pytest.approx(16.0, abs=0.02)


def test_tie_too_far_fails(tmp_path):
    boxes = TIE + [(ACTIV, 24, 9, 25, 10), (METAL1, 0, 30, 5, 30.2)]
    status, figures, log = rules(draw(tmp_path, boxes))
    assert status == 1, log
    assert float(figures["lu_b_max_um"]) == pytest.approx(24.0, abs=0.02)


def test_nplus_inside_nwell_needs_no_tie(tmp_path):
    boxes = TIE + [(ACTIV, 40, 9, 41, 10), ((31, 0), 39, 8, 42, 11), (METAL1, 0, 30, 5, 30.2)]
    status, figures, log = rules(draw(tmp_path, boxes))
    assert status == 0, log
    assert float(figures["lu_b_max_um"]) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_space_beside_a_wide_line_is_the_smallest_gap(tmp_path, order):
    # a 1 um Metal1 line with narrow neighbours 0.30 um and 0.25 um away over 3 um
    lines = [(METAL1, 0, 31.3, 3, 31.5), (METAL1, 0, 29.55, 3, 29.75)][::order]
    boxes = TIE + [(METAL1, 0, 30, 5, 31)] + lines
    status, figures, log = rules(draw(tmp_path, boxes))
    assert status == 0, log
    assert float(figures["metal1_w0p3_space_um"]) == pytest.approx(0.25, abs=0.001)
    assert figures["metal1_w0p3_violations"] == "0"


def test_short_run_beside_a_wide_line_is_not_a_violation(tmp_path):
    # 0.2 um from the wide line but only 0.8 um of parallel run
    boxes = TIE + [(METAL1, 0, 30, 5, 31), (METAL1, 1, 31.2, 1.8, 31.4)]
    status, figures, log = rules(draw(tmp_path, boxes))
    assert status == 0, log
    assert figures["metal1_w0p3_violations"] == "0"


def test_metal1_violation_fails(tmp_path):
    boxes = TIE + [(METAL1, 0, 30, 5, 31), (METAL1, 0, 31.2, 3, 31.4)]
    status, figures, log = rules(draw(tmp_path, boxes))
    assert status == 1, log
    assert float(figures["metal1_w0p3_space_um"]) == pytest.approx(0.2, abs=0.001)
    assert figures["metal1_w0p3_violations"] == "1"


def test_two_wide_lines_facing_each_other(tmp_path):
    boxes = TIE + [(METAL1, 0, 30, 5, 31), (METAL1, 0, 31.35, 5, 32.35)]
    status, figures, log = rules(draw(tmp_path, boxes))
    assert status == 0, log
    assert float(figures["metal1_w0p3_space_um"]) == pytest.approx(0.35, abs=0.001)
    boxes[-1] = (METAL1, 0, 31.2, 5, 32.2)
    status, figures, log = rules(draw(tmp_path, boxes))
    assert status == 1, log
    assert figures["metal1_w0p3_violations"] == "1"


def test_metal2_threshold_and_space(tmp_path):
    # a 0.39 um Metal2 line is not wide; a 0.5 um one needs 0.24 um beside it
    boxes = TIE + [(METAL1, 0, 30, 5, 30.2),
                   (METAL2, 0, 40, 5, 40.39), (METAL2, 0, 40.6, 5, 40.8),
                   (METAL2, 10, 40, 15, 40.5), (METAL2, 10, 40.73, 15, 40.93)]
    status, figures, log = rules(draw(tmp_path, boxes))
    assert status == 1, log
    assert float(figures["metal2_w0p39_space_um"]) == pytest.approx(0.23, abs=0.001)
    assert figures["metal2_w0p39_violations"] == "1"


def test_ten_micron_rule(tmp_path):
    # beside a line 12 um wide over 12 um of run, 0.5 um is too close
    boxes = TIE + [(METAL1, 0, 30, 12, 42), (METAL1, 0, 42.5, 12, 42.7)]
    status, figures, log = rules(draw(tmp_path, boxes))
    assert status == 1, log
    assert figures["metal1_w0p3_violations"] == "0"
    assert figures["metal1_w10_violations"] == "1"


def test_missing_file_fails(tmp_path):
    status, figures, log = rules(tmp_path / "absent.gds")
    assert status != 0
    assert "missing" in log


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a GDS stream\n" * 10)
    status, figures, log = rules(path)
    assert status != 0
    assert "lu_b_max_um" not in figures


def test_missing_layer_fails(tmp_path):
    status, figures, log = rules(draw(tmp_path, [(METAL1, 0, 0, 5, 1)]))
    assert status != 0
    assert "no Activ" in log


METAL5 = (67, 0)


def test_passive_cell_checks_metal_alone(tmp_path):
    # two 2.34 um Metal5 plates 0.24 um apart pass; 0.2 um apart they do not
    boxes = [(METAL5, 0, 0, 2.34, 2.34), (METAL5, 2.58, 0, 4.92, 2.34)]
    status, figures, log = rules(draw(tmp_path, boxes), passive=True)
    assert status == 0, log
    assert "lu_b_max_um" not in figures
    assert float(figures["metal5_w0p39_space_um"]) == pytest.approx(0.24, abs=0.001)
    boxes[1] = (METAL5, 2.54, 0, 4.88, 2.34)
    status, figures, log = rules(draw(tmp_path, boxes), passive=True)
    assert status == 1, log
    assert figures["metal5_w0p39_violations"] == "1"


def test_passive_cell_may_hold_substrate_ties(tmp_path):
    status, figures, log = rules(draw(tmp_path, TIE + [(METAL5, 0, 0, 2.34, 2.34)]), passive=True)
    assert status == 0, log
    assert "lu_b_max_um" not in figures


def test_passive_cell_with_nplus_fails(tmp_path):
    boxes = TIE + [(ACTIV, 5, 0, 6, 1), (METAL5, 0, 0, 2.34, 2.34)]
    status, figures, log = rules(draw(tmp_path, boxes), passive=True)
    assert status != 0
    assert "passive but has N+ Activ" in log


def test_passive_cell_without_metal_fails(tmp_path):
    status, figures, log = rules(draw(tmp_path, [((36, 0), 0, 0, 1.14, 1.14)]), passive=True)
    assert status != 0
    assert "no metal" in log
