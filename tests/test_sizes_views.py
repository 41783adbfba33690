import shutil

import pytest

from magic_batch import CASES
from sizes_views import (CF_SITES, ROOT, SizesError, block_misses, layout_misses,
                         netlist_misses, spice_sizes, tcl_sizes)

SIZES = spice_sizes((ROOT / "sizing" / "sizes.spice").read_text())
CASE = (CASES / "sizes_block.spice").read_text()
ROLES = {"m1": r"Xm1_\d+", "m2": r"Xm2_\d+", "cf": CF_SITES}

# the case holds two units of M1 and M2 and one site of CF
COUNTS = {"m1": ("m1", "units"), "m2": ("m2", "units")}
CASE_SIZES = {**SIZES, "m1": {**SIZES["m1"], "units": 2}, "m2": {**SIZES["m2"], "units": 2}}


def misses(text, counts=COUNTS, sizes=CASE_SIZES):
    return netlist_misses(text, ROLES, counts, sizes, "case")


# views of the block

def test_block_views_follow_the_sizing():
    assert block_misses() == []


def test_generated_files_agree():
    drawn = tcl_sizes((ROOT / "sizing" / "sizes.tcl").read_text())
    assert drawn.pop("cf")["kind"] == "stacked"
    assert drawn == {device: sizes for device, sizes in SIZES.items() if device != "cf"}
    assert SIZES["cf"]["upper_w"] == pytest.approx(SIZES["cf"]["w"] - 1.64)


# netlists

def test_case_as_sized_passes():
    assert misses(CASE) == []


@pytest.mark.parametrize(("old", "new", "device"), [
    pytest.param("Xm1_1 vdd_det rf_in env env sky130_fd_pr__nfet_01v8 w=3.64",
                 "Xm1_1 vdd_det rf_in env env sky130_fd_pr__nfet_01v8 w=3.65", "Xm1_1 has w 3.65",
                 id="m1-one-grid-step-wide"),
    pytest.param("w=3.64", "w=3.63", "Xm1_1 has w 3.63", id="m1-one-grid-step-narrow"),
    pytest.param("w=1 l=4", "w=2 l=4", "Xm2_1 has w 2", id="m2-doubled"),
    pytest.param("w=1 l=4", "w=1 l=4.01", "Xm2_1 has l 4.01", id="m2-longer"),
    pytest.param("w=20.36", "w=20.37", "Xcf_upper0 has w 20.37", id="cf-upper-wide"),
    pytest.param("Xcf_upper0 vss env sky130_fd_pr__cap_mim_m3_2 w=20.36",
                 "Xcf_upper0 vss env sky130_fd_pr__cap_mim_m3_2 w={cf_w}",
                 "Xcf_upper0 has w 22", id="cf-upper-as-wide-as-the-lower"),
    pytest.param("l={cf_l}\nXcf_upper0", "l=20\nXcf_upper0", "Xcf_lower0 has l 20",
                 id="cf-lower-short"),
])
def test_differing_size_is_named(old, new, device):
    found = misses(CASE.replace(old, new))
    assert len(found) == 1 and device in found[0], found


@pytest.mark.parametrize(("drop", "role"), [
    pytest.param("Xm1_1", "instances of m1", id="m1-unit-missing"),
    pytest.param("Xcf_", "no instance of cf", id="cf-missing"),
    pytest.param("Xcf_upper0", "site 0 of cf has no upper unit", id="cf-upper-missing"),
    pytest.param("Xcf_lower0", "site 0 of cf has no lower unit", id="cf-lower-missing"),
])
def test_count_is_held(drop, role):
    text = "\n".join(line for line in CASE.splitlines() if not line.startswith(drop))
    found = misses(text)
    assert any(role in miss for miss in found), found


def test_site_count_is_held():
    found = misses(CASE, counts={**COUNTS, "cf": ("cf", "rows", "columns")})
    wanted = SIZES["cf"]["rows"] * SIZES["cf"]["columns"]
    assert found == [f"case: 1 sites of cf, the sizing {wanted:g}"], found


@pytest.mark.parametrize(("old", "new"), [
    pytest.param("w={m1_w}", "w={m9_w}", id="unknown-parameter"),
    pytest.param("w=3.64", "w=3.6x", id="garbled-width"),
    pytest.param("w={m2_w} ", "", id="width-missing"),
])
def test_unreadable_netlist_fails(old, new):
    with pytest.raises(SizesError):
        misses(CASE.replace(old, new, 1))


# generated files

@pytest.mark.parametrize("text", [
    pytest.param("", id="empty"),
    pytest.param(".param m1_units=11 m1_w=3.6x m1_l=0.5\n", id="garbled"),
])
def test_unreadable_spice_sizes_fail(text):
    with pytest.raises(SizesError):
        spice_sizes(text)


@pytest.mark.parametrize("text", [
    pytest.param("", id="empty"),
    pytest.param("namespace eval wake {\n    variable sizes {\n        m1 {units 11 w}\n    }\n}\n",
                 id="odd-entry"),
])
def test_unreadable_tcl_sizes_fail(text):
    with pytest.raises(SizesError):
        tcl_sizes(text)


def test_files_that_disagree_fail(tmp_path):
    for part in ("sizing", "spice", "layout"):
        shutil.copytree(ROOT / part, tmp_path / part, ignore=shutil.ignore_patterns("__pycache__"))
    tcl = tmp_path / "sizing" / "sizes.tcl"
    tcl.write_text(tcl.read_text().replace("m2 {units 11 w 1 l 4}", "m2 {units 11 w 2 l 4}"))
    with pytest.raises(SizesError, match="different sizes"):
        block_misses(tmp_path)


@pytest.mark.parametrize(("path", "old", "new", "message"), [
    pytest.param("sizes.spice", "cf_upper_w=20.36", "cf_upper_w=20.4", "not cf_w less 1.64",
                 id="upper-width-off"),
    pytest.param("sizes.tcl", "cf {kind stacked", "cf {kind m3_1", "does not give CF as stacked",
                 id="bank-not-stacked"),
])
def test_stacked_bank_of_the_generated_files_is_held(tmp_path, path, old, new, message):
    for part in ("sizing", "spice", "layout"):
        shutil.copytree(ROOT / part, tmp_path / part, ignore=shutil.ignore_patterns("__pycache__"))
    generated = tmp_path / "sizing" / path
    assert old in generated.read_text()
    generated.write_text(generated.read_text().replace(old, new))
    with pytest.raises(SizesError, match=message):
        block_misses(tmp_path)


def test_missing_view_fails(tmp_path):
    shutil.copytree(ROOT / "sizing", tmp_path / "sizing", ignore=shutil.ignore_patterns("__pycache__"))
    with pytest.raises(OSError):
        block_misses(tmp_path)


# layout scripts

def test_layout_scripts_read_the_sizing():
    assert layout_misses((ROOT / "layout/mirror_row.tcl").read_text(), "layout/mirror_row.tcl") == []


def test_size_written_in_a_layout_script_is_named():
    found = layout_misses((CASES / "sizes_literal_layout.tcl").read_text(), "case")
    assert len(found) == 1 and "case:2:" in found[0], found
