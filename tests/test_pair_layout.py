# Differential pair generator in Magic

import pytest

import magic


@pytest.fixture(scope="module")
def batch(request, tmp_path_factory):
    """Draw the pairs of every test here in one Magic run."""
    return magic.draw_module(request, tmp_path_factory.mktemp("pairs"),
                             lambda test, params: ("diff_pair", params["arguments"]))


def draw(batch, arguments):
    """Look up one generator case and return (GDS written, files written, output)."""
    drawn = batch["diff_pair", arguments]
    return drawn.written, drawn.files, drawn.output


@pytest.mark.parametrize("arguments", [
    "kind pmos w 5.0 l 1.0 pattern ABBA",
    "kind pmos w 10.0 l 0.5 pattern {ABBA BAAB}",
    "kind pmos w 10.0 l 0.5 pattern {ABBAABBA BAABBAAB}",
    "kind pmos w 10.0 l 0.5 pattern {AABB AABB}",
    "kind nmos w 5.0 l 1.0 pattern {ABBA BAAB}",
    "kind pmos w 1.56 l 0.40 pattern AB",
    "kind nmos w 1.56 l 0.45 pattern BA",
    "w 10.0 l 6.0 pattern ABBA",
], ids=["small", "medium", "large", "aabb", "nmos", "pmos_least", "nmos_least", "wide_dummy"])
def test_accepted_sizes(batch, arguments):
    written, _, output = draw(batch, arguments)
    assert written, output[-2000:]
    assert "generator error" not in output

    # Check that every port label sits on metal
    assert "Moving label" not in output, output[-2000:]


@pytest.mark.parametrize("arguments, message", [
    ("pattern {ABBA BAA}", "rows of unequal length"),
    ("pattern {ABBA BAAB ABBAB}", "rows of unequal length"),
    ("pattern {ABCA}", "letter 'C'"),
    ("pattern {abba}", "letter 'a'"),
    ("pattern {ABBB}", "unequal finger counts, 1 of A and 3 of B"),
    ("pattern {AABA BBBB}", "unequal finger counts, 3 of A and 5 of B"),
    ("pattern {}", "empty pattern"),
    ("pattern {{}}", "empty pattern"),
    ("w abc", "w must be a number"),
    ("l 0.5x", "l must be a number"),
    ("kind pmos w 0.29", "below the kit minimum"),
    ("kind pmos l 0.39", "below the kit minimum of sg13_hv_pmos"),
    ("kind nmos l 0.44", "below the kit minimum of sg13_hv_nmos"),
    ("w 1.55", "holds the three drain and source tracks"),
    ("w 5.005", "not a multiple of 0.01 um"),
    ("gap 0.39", "gap 0.39 is below 0.40 um"),
    ("kind npn", "unknown device kind 'npn'"),
    ("width 5.0", "unknown option"),
    ("w", "missing value"),
], ids=["short_row", "long_row", "letter", "lower_case", "counts", "counts_two_rows", "empty", "empty_row",
        "w_text", "l_text", "w_small", "l_small_pmos", "l_small_nmos", "w_tracks", "w_grid", "gap",
        "kind", "option", "missing_value"])
def test_refused(batch, arguments, message):
    written, files, output = draw(batch, arguments)
    assert not written and not files, files
    assert "generator error: diff_pair" in output or "missing value" in output, output[-2000:]
    assert message in output, output[-2000:]
