import pytest

from magic_batch import run_script

CALLER = "wake::free_region: "
LAYERS = "{metal3 metal4 metal5 via2 via3 via4}"

# A 20 x 20 um region at the origin, checked with 1.2 um round it. Units are
# Magic's internal 0.005 um.
REGION = "{{0 0 4000 4000}}"
MARGIN = 240


def check(painting, boxes=REGION, margin=MARGIN):
    return (f"wake::begin probe\n{painting}\n"
            f"report {{wake::free_region {boxes} {margin} {LAYERS}}}")


def paint(layer, x1, y1, x2, y2):
    return f"wake::paint_box {layer} {x1} {y1} {x2} {y2}"


@pytest.mark.parametrize("painting, passes", [
    pytest.param(paint("metal3", 4242, 0, 4400, 400), True, id="met3-1.21um-right"),
    pytest.param(paint("metal3", 4238, 0, 4400, 400), False, id="met3-1.19um-right"),
    pytest.param(paint("metal4", 0, -400, 400, -242), True, id="met4-1.21um-below"),
    pytest.param(paint("metal4", 0, -400, 400, -238), False, id="met4-1.19um-below"),
    pytest.param(paint("metal5", 1000, 1000, 2000, 2000), False, id="met5-inside"),
    pytest.param(paint("metal2", 1000, 1000, 2000, 2000), True, id="met2-inside"),
    pytest.param(paint("metal1", 1000, 1000, 2000, 2000), True, id="met1-inside"),
])
def test_region_against_paint(tmp_path, painting, passes):
    outcome = run_script(check(painting), tmp_path)
    if passes:
        assert not outcome.raised, outcome.message
        assert outcome.message.split() == ["0.000", "0.000", "20.000", "20.000"]
    else:
        assert outcome.raised, outcome.message
        assert outcome.message.startswith(CALLER), outcome.message
        assert "holds paint of" in outcome.message, outcome.message


def test_each_rectangle_is_checked(tmp_path):
    boxes = "{{0 0 4000 4000} {10000 0 12000 2000}}"
    outcome = run_script(check(paint("metal4", 11000, 1000, 11200, 1200), boxes), tmp_path)
    assert outcome.raised, outcome.message
    assert "{50.0 0.0 60.0 10.0}" in outcome.message, outcome.message


def test_property_is_written(tmp_path):
    body = check("", "{{0 0 4000 4000} {10000 0 12000 2000}}") + "\nsave probe"
    outcome = run_script(body, tmp_path)
    assert not outcome.raised, outcome.message
    saved = (tmp_path / "probe.mag").read_text()
    assert "string free_region 0.000 0.000 20.000 20.000 50.000 0.000 60.000 10.000" in saved, saved


@pytest.mark.parametrize("boxes, fragment", [
    pytest.param("{}", "no rectangles given", id="none"),
    pytest.param("{{0 0 4000}}", "needs four numbers", id="three-numbers"),
    pytest.param("{{0 0 4000 x}}", "needs four numbers", id="garbled"),
    pytest.param("{{0 0 4000 4000.5}}", "needs four numbers", id="off-grid"),
    pytest.param("{{4000 0 0 4000}}", "is empty", id="reversed"),
])
def test_bad_rectangles_fail(tmp_path, boxes, fragment):
    outcome = run_script(check("", boxes), tmp_path)
    assert outcome.raised, outcome.message
    assert outcome.message.startswith(CALLER) and fragment in outcome.message, outcome.message
