# MIM array generator in Magic

import pytest

import magic

SMALL = "pattern {AB BA} map {A {CA 25.8} B {CB 25.8}}"
MEDIUM = "pattern {AAA fcf AAA} map {A {C1 25.8} f {C1 7.75} c {C2 25.8}} tracks {VSS C1 C2}"
SHORT = "pattern {AAA Fc. AAA} map {A {C1 25.8} F {C1 25.8 8.14} c {C2 25.8}} tracks {C2 C1 VSS}"


@pytest.fixture(scope="module")
def batch(request, tmp_path_factory):
    """Draw the arrays of every test here in one Magic run."""
    return magic.draw_module(request, tmp_path_factory.mktemp("arrays"),
                             lambda test, params: ("mim_array", params["arguments"]))


def draw(batch, arguments):
    """Look up one generator case and return (files written, output, GDS path)."""
    drawn = batch["mim_array", arguments]
    return drawn.files, drawn.output, drawn.gds


@pytest.mark.parametrize("arguments", [
    SMALL,
    MEDIUM,
    "pattern {B. .B} map {B {CB 25.8}}",
    "unit_w 30.0 unit_l 30.0 pattern {A} map {A {CA 30.0}}",
    "unit_w 6.3 unit_l 2.3 dummy 2.3 gap 2.4 pitch 4.0 pattern {A} map {A {CA 6.3}}",
    SHORT,
], ids=["small", "medium", "spare_slots", "largest", "smallest", "short_fraction"])
def test_accepted_arguments(batch, arguments):
    written, output, gds = draw(batch, arguments)
    assert gds.name in written, output[-2000:]
    assert gds.stat().st_size > 0
    assert "generator error" not in output


@pytest.mark.parametrize("arguments, message", [
    ("pattern {AB B} map {A {CA 25.8} B {CB 25.8}}", "rows of unequal length"),
    ("pattern {AB BX} map {A {CA 25.8} B {CB 25.8}}", "letter 'X' in the pattern is not in the map"),
    ("unit_w 30.005 pattern {A} map {A {CA 25.8}}", "outside the PDK generator's limits"),
    ("unit_l 1.995 pattern {A} map {A {CA 25.8}}", "outside the PDK generator's limits"),
    ("pattern {AB} map {A {CA 25.805} B {CB 25.8}}", "width of 'A' is 25.805 um"),
    ("pattern {AB} map {A {CA 1.995} B {CB 25.8}}", "width of 'A' is 1.995 um"),
    ("unit_w 25.8u pattern {A} map {A {CA 25.8}}", "unit_w must be a number"),
    ("pattern {A} map {A {CA wide}}", "width of 'A' must be a number"),
    ("pattern {} map {A {CA 25.8}}", "pattern is empty"),
    ("pattern {{}} map {A {CA 25.8}}", "pattern is empty"),
    ("unit_l 2.295 pattern {A} map {A {CA 25.8}}", "unit_l must be at least 2.3"),
    ("unit_w 6.295 pattern {A} map {A {CA 6.295}}", "'A' is too narrow to reach its track at -2.0 um"),
    ("pattern {A} map {}", "map must be a dict"),
    ("pattern {A} map {A {CA}}", "must be {capacitor width_um ?length_um?}"),
    ("pattern {A} map {A {CA 25.8 2.295}}", "length of 'A' is 2.295 um, outside 2.3 to 25.8 um"),
    ("pattern {A} map {A {CA 25.8 25.805}}", "length of 'A' is 25.805 um, outside 2.3 to 25.8 um"),
    ("pattern {A} map {A {CA 25.8 long}}", "length of 'A' must be a number"),
    ("pattern {A} map {A {VSS 25.8}}", "bad capacitor name 'VSS'"),
    ("pattern {A} map {A {CA 25.8} B {CB 25.8}}", "capacitor CB has no unit in the pattern"),
    ("dummy 2.295 " + SMALL, "dummy must be 2.3 to 30.0 um, got 2.295"),
    ("dummy 30.005 " + SMALL, "dummy must be 2.3 to 30.0 um, got 30.005"),
    ("gap 2.395 " + SMALL, "gap must be at least 2.4"),
    ("pitch 3.995 " + SMALL, "pitch must be at least 4.0"),
    (SMALL + " tracks {CA CB}", "tracks must name every capacitor and VSS once"),
    (SMALL + " sides {CA left}", "bad side 'left' for 'CA'"),
    ("pattern {AAA fcf AAA} map {A {C1 25.8} f {C1 7.75} c {C2 25.8}} tracks {C1 C2 VSS}",
     "'f' is too narrow to reach its track at -4.0 um"),
    ("pattern {AB BA} map {A {CA 25.8} B {CB 25.8}} unit_w", "name and value pairs"),
    (SMALL + " rings 0.5", "unknown option 'rings'"),
], ids=["unequal_rows", "unknown_letter", "unit_over_kit", "unit_under_kit", "cell_over_unit",
        "cell_under_kit", "unit_not_numeric", "width_not_numeric", "empty_pattern", "empty_row",
        "short_plate", "narrow_unit",
        "empty_map", "short_entry", "short_length", "long_length", "length_not_numeric", "vss_name", "unused_capacitor", "narrow_dummy", "wide_dummy", "narrow_gap",
        "narrow_pitch", "tracks_incomplete", "bad_side", "track_off_cell", "missing_value", "option"])
def test_refused_arguments(batch, arguments, message):
    written, output, _ = draw(batch, arguments)
    assert written == []
    assert "generator error: mim_array:" in output or "missing value" in output, output[-2000:]
    assert message in output, output[-2000:]
