# Layout structure check

import os
import subprocess

import pytest

from magic import MAGICRC
from spice import ROOT

CELLS = ["closed_nmos", "closed_pmos", "open_nmos", "open_pmos", "pmos_in_substrate", "nmos_in_nwell",
         "one_outside", "no_devices", "pair_apart", "pair_abba", "two_pairs_first", "two_pairs_second",
         "mirror_abba", "mirror_aabb", "hier_abba", "hier_aabb", "hier_cancel", "hier_split"]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Draw every test layout once and return the folder of their GDS files."""
    folder = tmp_path_factory.mktemp("structure")
    gds = folder / "gds"
    print("drawing the structure test layouts", flush=True)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "tests/cases/structure_cells.tcl")],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
        env=dict(os.environ, PDK="ihp-sg13g2", NIPRA_GDS=str(gds)))
    for cell in CELLS:
        assert (gds / f"{cell}.gds").stat().st_size > 0, (result.stdout + result.stderr)[-2000:]
    return gds


def check(tmp_path, layouts, table):
    """Run the check on the layouts with a table (None for none), and return (exit status, its lines)."""
    table_path = tmp_path / "table.txt"
    if table is not None:
        table_path.write_text(table)
    print(f"checking {' '.join(os.path.basename(str(path)) for path in layouts)}", flush=True)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "check/structure.tcl")],
        cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
        env=dict(os.environ, PDK="ihp-sg13g2", NIPRA_MAGICRC=str(MAGICRC), NIPRA_TABLE=str(table_path),
                 NIPRA_LAYOUTS=" ".join(str(path) for path in layouts), NIPRA_CHECK_DIR=str(tmp_path / "check")))
    lines = [line for line in result.stdout.splitlines() if line.startswith("structure:")]
    return result.returncode, lines


def line_of(lines, cell):
    found = [line for line in lines if line.startswith(f"structure: {cell} ")]
    assert len(found) == 1, lines
    return found[0]


# Rings

@pytest.mark.parametrize("cell", ["closed_nmos", "closed_pmos"])
def test_closed_ring_passes(drawn, tmp_path, cell):
    status, lines = check(tmp_path, [drawn / f"{cell}.gds"], f"{cell} mos\n")
    assert status == 0, lines
    assert line_of(lines, cell) == f"structure: {cell} ok, 1 devices in rings"
    assert lines[-1] == "structure: 1 cells, 0 failed, no pair measured"


@pytest.mark.parametrize("cell, message", [
    ("open_nmos", "sg13_hv_nmos at (5.000, 5.000) um not enclosed by a substrate ring"),
    ("open_pmos", "sg13_hv_pmos at (5.000, 5.000) um not enclosed by an n-well ring"),
])
def test_ring_open_by_one_grid_step_fails(drawn, tmp_path, cell, message):
    status, lines = check(tmp_path, [drawn / f"{cell}.gds"], f"{cell} mos\n")
    assert status == 1, lines
    assert f"{cell} FAIL, 1 of 1 devices outside their rings, first {message}" in line_of(lines, cell)
    assert lines[-1].startswith("structure: 1 cells, 1 failed")


@pytest.mark.parametrize("cell, message", [
    ("pmos_in_substrate", "sg13_hv_pmos at (5.000, 5.000) um not enclosed by an n-well ring"),
    ("nmos_in_nwell", "sg13_hv_nmos at (5.000, 5.000) um not enclosed by a substrate ring"),
])
def test_ring_of_the_wrong_kind_fails(drawn, tmp_path, cell, message):
    status, lines = check(tmp_path, [drawn / f"{cell}.gds"], f"{cell} mos\n")
    assert status == 1, lines
    assert message in line_of(lines, cell)


def test_device_outside_the_ring_fails(drawn, tmp_path):
    status, lines = check(tmp_path, [drawn / "one_outside.gds"], "one_outside mos\n")
    assert status == 1, lines
    assert ("1 of 2 devices outside their rings, first sg13_hv_nmos at (12.000, 5.000) um"
            " not enclosed by a substrate ring") in line_of(lines, "one_outside")


# Devices expected or not

def test_no_devices_where_expected_fails(drawn, tmp_path):
    status, lines = check(tmp_path, [drawn / "no_devices.gds"], "no_devices mos\n")
    assert status == 1, lines
    assert "no MOS device found where devices are expected" in line_of(lines, "no_devices")


def test_no_devices_where_none_expected_passes(drawn, tmp_path):
    status, lines = check(tmp_path, [drawn / "no_devices.gds"], "no_devices none\n")
    assert status == 0, lines
    assert line_of(lines, "no_devices") == "structure: no_devices ok, no MOS devices"


def test_devices_where_none_expected_fail(drawn, tmp_path):
    status, lines = check(tmp_path, [drawn / "closed_nmos.gds"], "closed_nmos none\n")
    assert status == 1, lines
    assert "1 MOS devices found where none are expected" in line_of(lines, "closed_nmos")


# Pair centroids

@pytest.mark.parametrize("tolerance, passes", [("3.000", True), ("2.995", False)])
def test_centroid_offset_against_tolerance(drawn, tmp_path, tolerance, passes):
    status, lines = check(tmp_path, [drawn / "pair_apart.gds"], f"pair_apart mos GA/GB {tolerance}\n")
    line = line_of(lines, "pair_apart")
    if passes:
        assert status == 0, lines
        assert line == ("structure: pair_apart ok, 2 devices in rings,"
                        " GA/GB centroids 3.000 um apart (tolerance 3.000 um)")
    else:
        assert status == 1, lines
        assert line == ("structure: pair_apart FAIL, GA/GB centroids 3.000 um apart,"
                        " over the tolerance of 2.995 um, 2 devices in rings")
    assert lines[-1].endswith("worst pair offset 3.000 um in pair_apart (GA/GB)")


def test_common_centroid_pair_has_no_offset(drawn, tmp_path):
    status, lines = check(tmp_path, [drawn / "pair_abba.gds"], "pair_abba mos GA/GB 0\n")
    assert status == 0, lines
    assert "GA/GB centroids 0.000 um apart" in line_of(lines, "pair_abba")


@pytest.mark.parametrize("cell, worst", [("two_pairs_first", "QA/QB"), ("two_pairs_second", "PA/PB")])
@pytest.mark.parametrize("pairs", ["PA/PB 5 QA/QB 5", "QA/QB 5 PA/PB 5"])
def test_worst_of_two_pairs_is_reported(drawn, tmp_path, cell, worst, pairs):
    status, lines = check(tmp_path, [drawn / f"{cell}.gds"], f"{cell} mos {pairs}\n")
    assert status == 0, lines
    assert lines[-1] == f"structure: 1 cells, 0 failed, worst pair offset 4.000 um in {cell} ({worst})"


@pytest.mark.parametrize("order", [["pair_apart", "pair_abba"], ["pair_abba", "pair_apart"]])
def test_worst_pair_over_cells_is_reported(drawn, tmp_path, order):
    status, lines = check(tmp_path, [drawn / f"{cell}.gds" for cell in order],
                          "pair_apart mos GA/GB 5\npair_abba mos GA/GB 5\n")
    assert status == 0, lines
    assert lines[-1].endswith("worst pair offset 3.000 um in pair_apart (GA/GB)")


@pytest.mark.parametrize("pair, message", [
    ("GA/GX", "GA/GX net GX not found"),
    ("GX/GB", "GX/GB net GX not found"),
    ("GA/GA", "GA/GA GA and GA are one net"),
])
def test_pair_net_not_found_fails(drawn, tmp_path, pair, message):
    status, lines = check(tmp_path, [drawn / "pair_apart.gds"], f"pair_apart mos {pair} 5\n")
    assert status == 1, lines
    assert f"pair_apart FAIL, {message}" in line_of(lines, "pair_apart")


# Source and drain pairs

def test_mirror_in_abba_has_no_offset(drawn, tmp_path):
    status, lines = check(tmp_path, [drawn / "mirror_abba.gds"], "mirror_abba mos d:DA/DB 0\n")
    assert status == 0, lines
    assert line_of(lines, "mirror_abba") == ("structure: mirror_abba ok, 4 devices in rings,"
                                             " d:DA/DB centroids 0.000 um apart (tolerance 0.000 um)")
    assert lines[-1] == "structure: 1 cells, 0 failed, worst pair offset 0.000 um in mirror_abba (d:DA/DB)"


def test_mirror_in_aabb_fails(drawn, tmp_path):
    status, lines = check(tmp_path, [drawn / "mirror_aabb.gds"], "mirror_aabb mos d:DA/DB 0.050\n")
    assert status == 1, lines
    assert line_of(lines, "mirror_aabb") == ("structure: mirror_aabb FAIL, d:DA/DB centroids 5.000 um apart,"
                                             " over the tolerance of 0.050 um, 4 devices in rings")
    assert lines[-1] == "structure: 1 cells, 1 failed, worst pair offset 5.000 um in mirror_aabb (d:DA/DB)"


@pytest.mark.parametrize("cell, distance, tolerance, passes", [
    ("pair_apart", "3.000", "3.000", True),
    ("pair_apart", "3.000", "2.995", False),
    ("mirror_aabb", "5.000", "5.000", True),
    ("mirror_aabb", "5.000", "4.995", False),
])
def test_source_drain_offset_against_tolerance(drawn, tmp_path, cell, distance, tolerance, passes):
    status, lines = check(tmp_path, [drawn / f"{cell}.gds"], f"{cell} mos d:DA/DB {tolerance}\n")
    line = line_of(lines, cell)
    if passes:
        assert status == 0, lines
        assert f"{cell} ok," in line
        assert f"d:DA/DB centroids {distance} um apart (tolerance {tolerance} um)" in line
    else:
        assert status == 1, lines
        assert f"{cell} FAIL, d:DA/DB centroids {distance} um apart, over the tolerance of {tolerance} um" in line


@pytest.mark.parametrize("cell, pairs, worst", [
    ("two_pairs_first", "PA/PB 5 d:DQA/DQB 5", "d:DQA/DQB"),
    ("two_pairs_first", "d:DQA/DQB 5 PA/PB 5", "d:DQA/DQB"),
    ("two_pairs_second", "PA/PB 5 d:DQA/DQB 5", "PA/PB"),
    ("two_pairs_second", "d:DQA/DQB 5 PA/PB 5", "PA/PB"),
    ("two_pairs_first", "d:DPA/DPB 5 QA/QB 5", "QA/QB"),
    ("two_pairs_first", "QA/QB 5 d:DPA/DPB 5", "QA/QB"),
    ("two_pairs_second", "d:DPA/DPB 5 QA/QB 5", "d:DPA/DPB"),
    ("two_pairs_second", "QA/QB 5 d:DPA/DPB 5", "d:DPA/DPB"),
])
def test_worst_of_gate_and_source_drain_pairs_is_reported(drawn, tmp_path, cell, pairs, worst):
    status, lines = check(tmp_path, [drawn / f"{cell}.gds"], f"{cell} mos {pairs}\n")
    assert status == 0, lines
    assert lines[-1] == f"structure: 1 cells, 0 failed, worst pair offset 4.000 um in {cell} ({worst})"


@pytest.mark.parametrize("pair, message", [
    ("d:G/DB", "d:G/DB no device with a source or drain on G"),
    ("d:DA/G", "d:DA/G no device with a source or drain on G"),
    ("d:DA/DX", "d:DA/DX net DX not found"),
    ("d:DA/DA", "d:DA/DA DA and DA are one net"),
    ("DA/DB", "DA/DB no device gated by DA"),
])
def test_source_drain_net_not_found_fails(drawn, tmp_path, pair, message):
    status, lines = check(tmp_path, [drawn / "mirror_abba.gds"], f"mirror_abba mos {pair} 5\n")
    assert status == 1, lines
    assert f"mirror_abba FAIL, {message}" in line_of(lines, "mirror_abba")


# Hierarchical layouts

def test_pair_in_a_subcell_is_found_by_top_labels(drawn, tmp_path):
    status, lines = check(tmp_path, [drawn / "hier_abba.gds"], "hier_abba mos IN/OUT 0 d:fold_in/fold_fb 0\n")
    assert status == 0, lines
    assert line_of(lines, "hier_abba") == (
        "structure: hier_abba ok, 4 devices in rings, IN/OUT centroids 0.000 um apart (tolerance 0.000 um),"
        " d:fold_in/fold_fb centroids 0.000 um apart (tolerance 0.000 um)")
    extracted = (tmp_path / "check/hier_abba/hier_abba_flat.ext").read_text().splitlines()
    for name in ["IN", "OUT", "fold_in", "fold_fb"]:
        assert any(line.startswith(f'node "{name}" ') for line in extracted), name


def test_pair_in_a_subcell_over_the_tolerance_fails(drawn, tmp_path):
    status, lines = check(tmp_path, [drawn / "hier_aabb.gds"], "hier_aabb mos d:fold_in/fold_fb 0.050 IN/OUT 0.050\n")
    assert status == 1, lines
    assert line_of(lines, "hier_aabb") == (
        "structure: hier_aabb FAIL, d:fold_in/fold_fb centroids 5.000 um apart, over the tolerance of 0.050 um,"
        " IN/OUT centroids 5.000 um apart, over the tolerance of 0.050 um, 4 devices in rings")


def test_subcell_label_is_not_a_top_net(drawn, tmp_path):
    status, lines = check(tmp_path, [drawn / "hier_abba.gds"], "hier_abba mos d:DA/DB 5\n")
    assert status == 1, lines
    assert "hier_abba FAIL, d:DA/DB net DA not found" in line_of(lines, "hier_abba")


@pytest.mark.parametrize("pair", ["d:fold_in/fold_fb", "d:fold_fb/fold_in"])
def test_top_label_on_two_unconnected_pieces_fails(drawn, tmp_path, pair):
    status, lines = check(tmp_path, [drawn / "hier_split.gds"], f"hier_split mos {pair} 5\n")
    assert status == 1, lines
    assert f"{pair} net fold_in is split, fold_in is on 2 unconnected nodes" in line_of(lines, "hier_split")


@pytest.mark.xfail(strict=True, reason="a d: net that reaches two parts gives one centroid of both,"
                                       " so opposite offsets of the parts cancel")
def test_opposite_offsets_of_two_parts_on_one_net_fail(drawn, tmp_path):
    status, lines = check(tmp_path, [drawn / "hier_cancel.gds"], "hier_cancel mos d:fold_in/fold_fb 0.050\n")
    assert status == 1, lines


# Layout files

def test_missing_layout_fails(drawn, tmp_path):
    status, lines = check(tmp_path, [tmp_path / "closed_nmos.gds"], "closed_nmos mos\n")
    assert status == 1, lines
    assert "missing or empty" in line_of(lines, "closed_nmos")


@pytest.mark.parametrize("damage, message", [
    ("truncated", "layout unreadable"),
    ("bytes", "layout unreadable"),
    ("text", "layout unreadable"),
    ("empty", "layout missing or empty"),
])
def test_garbled_layout_fails(drawn, tmp_path, damage, message):
    good = (drawn / "closed_nmos.gds").read_bytes()
    content = {"truncated": good[:len(good) // 2], "bytes": bytes(range(256)) * 16,
               "text": b"closed_nmos\n", "empty": b""}[damage]
    (tmp_path / "closed_nmos.gds").write_bytes(content)
    status, lines = check(tmp_path, [tmp_path / "closed_nmos.gds"], "closed_nmos mos\n")
    assert status == 1, lines
    assert f"closed_nmos FAIL, {message}" in line_of(lines, "closed_nmos")
    assert lines[-1].startswith("structure: 1 cells, 1 failed")


def test_layout_of_another_cell_fails(drawn, tmp_path):
    (tmp_path / "renamed.gds").write_bytes((drawn / "closed_nmos.gds").read_bytes())
    status, lines = check(tmp_path, [tmp_path / "renamed.gds"], "renamed mos\n")
    assert status == 1, lines
    assert "no cell renamed in" in line_of(lines, "renamed")


# Table

def test_layout_missing_from_table_fails(drawn, tmp_path):
    status, lines = check(tmp_path, [drawn / "closed_nmos.gds", drawn / "closed_pmos.gds"], "closed_nmos mos\n")
    assert status == 1, lines
    assert line_of(lines, "closed_pmos") == "structure: closed_pmos FAIL, built but not in the table"


def test_table_row_not_built_fails(drawn, tmp_path):
    status, lines = check(tmp_path, [drawn / "closed_nmos.gds"], "closed_nmos mos\nclosed_pmos mos\n")
    assert status == 1, lines
    assert line_of(lines, "closed_pmos") == "structure: closed_pmos FAIL, listed in the table but not built"


@pytest.mark.parametrize("table", [
    "closed_nmos mos pending\n",
    "closed_nmos some\n",
    "closed_nmos mos GA/GB\n",
    "closed_nmos mos GA-GB 5\n",
    "closed_nmos mos GA/GB wide\n",
    "closed_nmos none GA/GB 5\n",
    "closed_nmos mos\nclosed_nmos mos\n",
    "closed_nmos mos d:A 5\n",
    "closed_nmos mos d:/B 5\n",
    "closed_nmos mos x:A/B 5\n",
    "closed_nmos mos d:A/d:B 5\n",
    "closed_nmos mos d:A/B/C 5\n",
    "closed_nmos mos d:A/B\n",
])
def test_garbled_table_fails(drawn, tmp_path, table):
    status, lines = check(tmp_path, [drawn / "closed_nmos.gds"], table)
    assert status == 2, lines
    assert len(lines) == 1 and lines[0].startswith("structure: error, table line"), lines


def test_missing_table_fails(drawn, tmp_path):
    status, lines = check(tmp_path, [drawn / "closed_nmos.gds"], None)
    assert status == 2, lines
    assert len(lines) == 1 and lines[0].startswith("structure: error,"), lines
