# Layout structure check

import os
import re
import struct
import subprocess

import pytest

import guard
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
    script = ROOT / "tests/cases/structure_cells.tcl"
    print("drawing the structure test layouts", flush=True)
    result = guard.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], f"Magic on {script}",
                       cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2", NIPRA_GDS=str(gds)))
    for cell in CELLS:
        assert (gds / f"{cell}.gds").stat().st_size > 0, (result.stdout + result.stderr)[-2000:]
    return gds


def check(tmp_path, layouts, table):
    """Run the check on the layouts with a table (None for none), and return (exit status, its lines)."""
    table_path = tmp_path / "table.txt"
    if table is not None:
        table_path.write_text(table)
    script = ROOT / "check/structure.tcl"
    print(f"checking {' '.join(os.path.basename(str(path)) for path in layouts)}", flush=True)
    result = guard.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], f"Magic on {script} in {tmp_path}",
        cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True,
        env=dict(os.environ, PDK="ihp-sg13g2", NIPRA_MAGICRC=str(MAGICRC), NIPRA_TABLE=str(table_path),
                 NIPRA_LAYOUTS=" ".join(str(path) for path in layouts), NIPRA_CHECK_DIR=str(tmp_path / "check")))
    lines = [line for line in result.stdout.splitlines() if line.startswith("structure:")]
    return result.returncode, lines


# Shared runs

def shared(plan):
    """Mark a test whose layouts are checked in a run shared with other tests.

    plan(drawn, **parameters) gives the test's (layouts, table, exit status). Every test
    that expects the same status joins one run, with each of its cells renamed to a cell
    of its own, and reads back only its own lines. The summary line is the run's own, so
    a test that reads the summary or the table's errors keeps a run of its own."""
    def mark(test):
        test.plan = plan
        return test
    return mark


def renamed(source, old, new, target):
    """Copy a GDS file with the structure old renamed to new. A file without old is copied as it is."""
    data = source.read_bytes()
    out = bytearray()
    at = 0
    while at + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[at:at + 3])
        if length < 4:
            break
        record = data[at:at + length]
        # Rename the structure and any reference to it (STRNAME and SNAME)
        if kind in (0x06, 0x12) and record[4:].rstrip(b"\0").decode("ascii", "replace") == old:
            name = new.encode("ascii")
            name += b"\0" * (len(name) % 2)
            record = struct.pack(">HBB", 4 + len(name), kind, record[3]) + name
        out += record
        at += length
    out += data[at:]
    target.write_bytes(bytes(out))


class Checked:
    """One test's share of a shared run: the run's status, the test's own lines and its check folders."""

    def __init__(self, status, lines, names, folder, summary, expected):
        self.status = status
        self.lines = lines
        self.names = names
        self.folder = folder
        self.summary = summary
        self.expected = expected

    def __iter__(self):
        return iter((self.status, self.lines))

    def flat_ext(self, cell):
        name = self.names[cell]
        return self.folder / name / f"{name}_flat.ext"


@pytest.fixture(scope="module")
def runs(request, drawn, tmp_path_factory):
    """Check the layouts of every planned test in one run for each exit status, and return {test id: Checked}."""
    planned = {}
    for item in request.session.items:
        plan = getattr(getattr(item, "function", None), "plan", None)
        if item.module is request.module and plan:
            callspec = getattr(item, "callspec", None)
            planned[item.nodeid] = plan(drawn, **(callspec.params if callspec else {}))

    results = {}
    for status in sorted({status for _, _, status in planned.values()}):
        folder = tmp_path_factory.mktemp(f"shared_{status}")
        layouts = []
        rows = []
        names = {}
        for number, (test, (paths, table, expected)) in enumerate(planned.items()):
            if expected != status:
                continue

            # Give each cell of the test a name of its own in the run
            cells = [path.stem for path in paths] + [line.split()[0] for line in table.splitlines() if line.split()]
            names[test] = {cell: f"shared{number}_{cell}" for cell in cells}
            for path in paths:
                target = folder / f"{names[test][path.stem]}.gds"
                if path.is_file():
                    renamed(path, path.stem, target.stem, target)
                layouts.append(target)
            for line in table.splitlines():
                words = line.split()
                if words:
                    rows.append(" ".join([names[test][words[0]]] + words[1:]))

        print(f"checking the cells of {len(names)} tests in one run, which must end with status {status}", flush=True)
        code, lines = check(folder, layouts, "\n".join(rows) + "\n")
        count = len({name for test in names.values() for name in test.values()})
        failed = count if status else 0
        summary = f"structure: {count} cells, {failed} failed, "
        for test, own in names.items():
            found = []
            for line in lines:
                for cell, name in own.items():
                    if line.startswith(f"structure: {name} "):
                        found.append(re.sub(rf"\b{name}\b", cell, line))
            results[test] = Checked(code, found, own, folder / "check", lines[-1:], summary)
    return results


@pytest.fixture
def checked(request, runs):
    """The test's own share of its shared run."""
    assert request.node.nodeid in runs, f"{request.node.nodeid} has no plan for a shared run"
    found = runs[request.node.nodeid]

    # Check that the run counted every cell, each failed or passed as its run must
    assert found.summary and found.summary[0].startswith(found.expected), (found.expected, found.summary)
    return found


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
@shared(lambda drawn, cell, **_: ([drawn / f"{cell}.gds"], f"{cell} mos\n", 1))
def test_ring_of_the_wrong_kind_fails(checked, cell, message):
    status, lines = checked
    assert status == 1, lines
    assert message in line_of(lines, cell)


@shared(lambda drawn: ([drawn / "one_outside.gds"], "one_outside mos\n", 1))
def test_device_outside_the_ring_fails(checked):
    status, lines = checked
    assert status == 1, lines
    assert ("1 of 2 devices outside their rings, first sg13_hv_nmos at (12.000, 5.000) um"
            " not enclosed by a substrate ring") in line_of(lines, "one_outside")


# Devices expected or not

@shared(lambda drawn: ([drawn / "no_devices.gds"], "no_devices mos\n", 1))
def test_no_devices_where_expected_fails(checked):
    status, lines = checked
    assert status == 1, lines
    assert "no MOS device found where devices are expected" in line_of(lines, "no_devices")


@shared(lambda drawn: ([drawn / "no_devices.gds"], "no_devices none\n", 0))
def test_no_devices_where_none_expected_passes(checked):
    status, lines = checked
    assert status == 0, lines
    assert line_of(lines, "no_devices") == "structure: no_devices ok, no MOS devices"


@shared(lambda drawn: ([drawn / "closed_nmos.gds"], "closed_nmos none\n", 1))
def test_devices_where_none_expected_fail(checked):
    status, lines = checked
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


@shared(lambda drawn: ([drawn / "pair_abba.gds"], "pair_abba mos GA/GB 0\n", 0))
def test_common_centroid_pair_has_no_offset(checked):
    status, lines = checked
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
@shared(lambda drawn, pair, **_: ([drawn / "pair_apart.gds"], f"pair_apart mos {pair} 5\n", 1))
def test_pair_net_not_found_fails(checked, pair, message):
    status, lines = checked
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
@shared(lambda drawn, cell, tolerance, passes, **_: ([drawn / f"{cell}.gds"], f"{cell} mos d:DA/DB {tolerance}\n",
                                                      0 if passes else 1))
def test_source_drain_offset_against_tolerance(checked, cell, distance, tolerance, passes):
    status, lines = checked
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
@shared(lambda drawn, pair, **_: ([drawn / "mirror_abba.gds"], f"mirror_abba mos {pair} 5\n", 1))
def test_source_drain_net_not_found_fails(checked, pair, message):
    status, lines = checked
    assert status == 1, lines
    assert f"mirror_abba FAIL, {message}" in line_of(lines, "mirror_abba")


# Hierarchical layouts

@shared(lambda drawn: ([drawn / "hier_abba.gds"], "hier_abba mos IN/OUT 0 d:fold_in/fold_fb 0\n", 0))
def test_pair_in_a_subcell_is_found_by_top_labels(checked):
    status, lines = checked
    assert status == 0, lines
    assert line_of(lines, "hier_abba") == (
        "structure: hier_abba ok, 4 devices in rings, IN/OUT centroids 0.000 um apart (tolerance 0.000 um),"
        " d:fold_in/fold_fb centroids 0.000 um apart (tolerance 0.000 um)")
    extracted = checked.flat_ext("hier_abba").read_text().splitlines()
    for name in ["IN", "OUT", "fold_in", "fold_fb"]:
        assert any(line.startswith(f'node "{name}" ') for line in extracted), name


@shared(lambda drawn: ([drawn / "hier_aabb.gds"], "hier_aabb mos d:fold_in/fold_fb 0.050 IN/OUT 0.050\n", 1))
def test_pair_in_a_subcell_over_the_tolerance_fails(checked):
    status, lines = checked
    assert status == 1, lines
    assert line_of(lines, "hier_aabb") == (
        "structure: hier_aabb FAIL, d:fold_in/fold_fb centroids 5.000 um apart, over the tolerance of 0.050 um,"
        " IN/OUT centroids 5.000 um apart, over the tolerance of 0.050 um, 4 devices in rings")


@shared(lambda drawn: ([drawn / "hier_abba.gds"], "hier_abba mos d:DA/DB 5\n", 1))
def test_subcell_label_is_not_a_top_net(checked):
    status, lines = checked
    assert status == 1, lines
    assert "hier_abba FAIL, d:DA/DB net DA not found" in line_of(lines, "hier_abba")


@pytest.mark.parametrize("pair", ["d:fold_in/fold_fb", "d:fold_fb/fold_in"])
@shared(lambda drawn, pair: ([drawn / "hier_split.gds"], f"hier_split mos {pair} 5\n", 1))
def test_top_label_on_two_unconnected_pieces_fails(checked, pair):
    status, lines = checked
    assert status == 1, lines
    assert f"{pair} net fold_in is split, fold_in is on 2 unconnected nodes" in line_of(lines, "hier_split")


@pytest.mark.xfail(strict=True, reason="a d: net that reaches two parts gives one centroid of both,"
                                       " so opposite offsets of the parts cancel")
def test_opposite_offsets_of_two_parts_on_one_net_fail(drawn, tmp_path):
    status, lines = check(tmp_path, [drawn / "hier_cancel.gds"], "hier_cancel mos d:fold_in/fold_fb 0.050\n")
    assert status == 1, lines


# Layout files

@shared(lambda drawn: ([drawn / "absent/closed_nmos.gds"], "closed_nmos mos\n", 1))
def test_missing_layout_fails(checked):
    status, lines = checked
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

@shared(lambda drawn: ([drawn / "closed_pmos.gds"], "", 1))
def test_layout_missing_from_table_fails(checked):
    status, lines = checked
    assert status == 1, lines
    assert line_of(lines, "closed_pmos") == "structure: closed_pmos FAIL, built but not in the table"


@shared(lambda drawn: ([], "closed_pmos mos\n", 1))
def test_table_row_not_built_fails(checked):
    status, lines = checked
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
