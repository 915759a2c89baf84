# Distortion benches and their post script on synthetic records and ideal sections

import math
import re
import sys
import tomllib

import pytest

import spice

sys.path.insert(0, str(spice.ROOT / "prototype"))

import kitruns  # noqa: E402

CASE = spice.ROOT / "tests/cases/ideal_section.spice"
CONFIG = spice.ROOT / "signoff/section4.toml"
SEARCH = spice.ROOT / "xschem/tune_search.ctl"
RUN = spice.ROOT / "xschem/thd_run.ctl"
CORNERS = spice.SECTION_CORNERS
TARGET = spice.SECTION_TARGET
START = spice.SECTION_START
F0 = TARGET["f0_target"]
Q0 = TARGET["q_target"]
C2 = 1e-12
M = 4 * Q0 ** 2
VT = 1.0
FU = 50e6
A0 = 1e6
FAILABLE = spice.SEARCH_FAILABLE


# Synthetic records in the deck's file formats

def write_run(folder, fin=50e3, settling=1, periods=1, steps=16, levels=None, amplitude=0.5, tuned=1,
              times=None, points=None):
    """Write thd_wave.txt as wrdata does and thd_window.txt as print does.

    levels maps a harmonic's order to its level in dB under the fundamental, whose amplitude is given. Each
    harmonic gets its own phase. times replaces the sample times (a damaged record), and points the count."""
    levels = levels or {}
    step = 1 / (9 * fin * steps)
    count = 9 * steps * periods + 1 if points is None else points
    if times is None:
        times = [settling / fin + index * step for index in range(count)]
    lines = []
    for time in times:
        value = amplitude * math.sin(2 * math.pi * fin * time)
        for order, level in levels.items():
            value += amplitude * 10 ** (level / 20) * math.sin(2 * math.pi * order * fin * time + 0.3 * order)
        lines.append(f" {time:.10e} {value: .10e} \n")
    (folder / "thd_wave.txt").write_text("".join(lines))
    write_window(folder, fin_hz=fin, settling=settling, periods=periods, steps=steps, tuned=tuned)
    return times


def write_window(folder, **values):
    (folder / "thd_window.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))


def post(folder):
    """Run the post script as signoff does."""
    return spice.post("xschem/thd_tb.py", folder)


def total_db(levels):
    return 10 * math.log10(sum(10 ** (level / 10) for order, level in levels.items() if 2 <= order <= 9))


def assert_failed(code, stdout, stderr, words):
    assert code != 0
    assert "thd_tb: error:" in stderr and re.search(words, stderr), stderr
    assert "thd_db" not in stdout


# The post script: levels, names and the sum

@pytest.mark.parametrize("target", [-39.9, -40.1])
def test_just_past_the_limit_on_each_side(tmp_path, target):
    """h2 and h3 in a 1:2 power split whose sum is 0.1 dB either side of the -40 dB row."""
    levels = {2: target - 10 * math.log10(3), 3: target - 10 * math.log10(1.5)}
    write_run(tmp_path, levels=levels)
    code, _, _, figures = post(tmp_path)
    assert code == 0
    assert figures["thd_db"] == pytest.approx(target, abs=1e-3)
    assert (figures["thd_db"] > -40) == (target > -40)


@pytest.mark.parametrize("levels", [{2: -45.0, 3: -55.0, 5: -62.0, 9: -58.0, 10: -30.0},
                                    {2: -55.0, 3: -45.0, 4: -66.0, 9: -52.0, 11: -30.0}])
def test_unequal_harmonics_in_both_orders(tmp_path, levels):
    """Each harmonic under its own name, in both orders of h2 and h3. The 9th counts in the sum and the 10th
    or 11th, 15 dB above the rest, does not."""
    write_run(tmp_path, levels=levels, amplitude=0.5)
    code, _, _, figures = post(tmp_path)
    assert code == 0
    for order in range(2, 10):
        if order in levels:
            assert figures[f"hd{order}_db"] == pytest.approx(levels[order], abs=1e-3)
        else:
            assert figures[f"hd{order}_db"] < -200
    assert figures["thd_db"] == pytest.approx(total_db(levels), abs=1e-3)
    assert figures["fund_vpp"] == pytest.approx(1.0, rel=1e-6)


def test_several_periods_at_576k(tmp_path):
    """Three measured periods after two settling ones at 576 kHz, 0.3 Vpp: the fundamental is bin 3."""
    levels = {2: -60.0, 3: -28.0, 5: -54.0}
    write_run(tmp_path, fin=576e3, settling=2, periods=3, levels=levels, amplitude=0.15)
    code, _, _, figures = post(tmp_path)
    assert code == 0
    assert figures["thd_db"] == pytest.approx(total_db(levels), abs=1e-3)
    assert figures["hd3_db"] == pytest.approx(-28.0, abs=1e-3)
    assert figures["fund_vpp"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("steps, passes", [(2, False), (3, True)])
def test_points_for_the_ninth_harmonic(tmp_path, steps, passes):
    """Two steps in a 9th-harmonic period put it on the Nyquist bin, which fails; three resolve it."""
    write_run(tmp_path, steps=steps, levels={3: -50.0, 9: -60.0})
    code, stdout, stderr, figures = post(tmp_path)
    if passes:
        assert code == 0
        assert figures["hd9_db"] == pytest.approx(-60.0, abs=1e-3)
    else:
        assert_failed(code, stdout, stderr, "too few")


# The post script: records that are not what the deck should write

def test_missing_files_fail(tmp_path):
    write_run(tmp_path, levels={3: -50.0})
    (tmp_path / "thd_wave.txt").unlink()
    assert_failed(*post(tmp_path)[:3], "thd_wave.txt is missing")
    write_run(tmp_path, levels={3: -50.0})
    (tmp_path / "thd_window.txt").unlink()
    assert_failed(*post(tmp_path)[:3], "thd_window.txt is missing")


@pytest.mark.parametrize("damage, words", [
    ("value", "not a number"), ("column", "expected time and value"), ("nan", "not a finite number"),
    ("window_value", "not a number"), ("window_name", "expected one of"), ("window_short", "lacks steps"),
    ("untuned", "no -90 degree point")])
def test_garbled_input_fails(tmp_path, damage, words):
    write_run(tmp_path, levels={3: -50.0}, tuned=0 if damage == "untuned" else 1)
    wave = tmp_path / "thd_wave.txt"
    window = tmp_path / "thd_window.txt"
    lines = wave.read_text().splitlines(keepends=True)
    if damage == "value":
        lines[40] = lines[40].replace("e-0", "x-0", 1)
    elif damage == "column":
        lines[40] = lines[40].rstrip() + " 1.0\n"
    elif damage == "nan":
        lines[40] = lines[40].split()[0] + " nan\n"
    elif damage == "window_value":
        window.write_text(window.read_text().replace("steps = 1.6", "steps = l.6"))
    elif damage == "window_name":
        window.write_text(window.read_text().replace("periods =", "period ="))
    elif damage == "window_short":
        window.write_text(re.sub(r"(?m)^steps = .*\n", "", window.read_text()))
    wave.write_text("".join(lines))
    assert_failed(*post(tmp_path)[:3], words)


def test_non_uniform_step_fails(tmp_path):
    """One sample 2 % of a step late, the rest on the grid."""
    times = write_run(tmp_path, levels={3: -50.0})
    step = times[1] - times[0]
    times[70] += 0.02 * step
    write_run(tmp_path, levels={3: -50.0}, times=times)
    assert_failed(*post(tmp_path)[:3], "not the uniform step")


@pytest.mark.parametrize("fraction", [5e-5, -5e-5])
def test_window_of_not_whole_periods_fails(tmp_path, fraction):
    """A step 5e-5 long or short, inside the step tolerance, spans 1 +- 5e-5 periods, past the 1e-5 allowed."""
    times = [1 / 50e3 + index * (1 + fraction) / (144 * 50e3) for index in range(145)]
    write_run(tmp_path, levels={3: -50.0}, times=times)
    assert_failed(*post(tmp_path)[:3], "not 1 whole periods")


def test_window_with_an_extra_step_fails(tmp_path):
    write_run(tmp_path, levels={3: -50.0}, points=146)
    assert_failed(*post(tmp_path)[:3], "146 points written")


def test_window_without_settling_fails(tmp_path):
    """The measured period written from 0 s, as a deck that kept the settling period would."""
    times = [index / (144 * 50e3) for index in range(145)]
    write_run(tmp_path, levels={3: -50.0}, times=times)
    assert_failed(*post(tmp_path)[:3], "starts 0 periods in")


def test_other_frequency_fails(tmp_path):
    """A record at twice the declared frequency, on the declared grid: its strongest bin is not the fundamental's."""
    write_run(tmp_path, fin=100e3, steps=8, settling=2, periods=2, levels={3: -50.0})
    write_window(tmp_path, fin_hz=50e3, settling=1, periods=1, steps=16, tuned=1)
    assert_failed(*post(tmp_path)[:3], "strongest bin is 2")


def test_silent_output_fails(tmp_path):
    write_run(tmp_path, amplitude=0.0)
    assert_failed(*post(tmp_path)[:3], "exactly zero")


# The bench on an ideal section with a known output stage

def stage_case():
    """The ideal section with an output stage after each buffer, outside the loop: C1 still takes the buffer's
    own output (BP, BN), and with u = V(B) - ocm the P stage gives ocm + u + k2 u^2 + k3 u^3 and the N stage
    ocm + u + k3 u^3."""
    case = CASE.read_text()
    for half in "PN":
        for old, new in ((f"C1{half} X{half} OUT{half} ", f"C1{half} X{half} B{half} "),
                         (f"XBUF{half} Y{half} OUT{half} ", f"XBUF{half} Y{half} B{half} ")):
            assert case.count(old) == 1, old
            case = case.replace(old, new)
    # Load each stage, because ngspice stops with "doAnalyses: out of memory" when a net that has a node set
    # is driven by a voltage source alone
    stages = ("BSTAGEP OUTP VSS V = {ocm} + (v(BP) - {ocm})*(1 + {k2}*(v(BP) - {ocm}) + {k3}*(v(BP) - {ocm})**2)\n"
              "BSTAGEN OUTN VSS V = {ocm} + (v(BN) - {ocm})*(1 + {k3}*(v(BN) - {ocm})**2)\n"
              "RSTAGEP OUTP VSS 1meg\n"
              "RSTAGEN OUTN VSS 1meg\n")
    head, ends, tail = case.rpartition(".ends")
    assert head.rstrip().endswith("RDD VDD VSS 1meg")
    case = head + stages + ends + tail
    return case.replace(".param c2=1p", ".param k2=0 k3=0 ocm=0.8 c2=1p", 1)


def output_gain(frequency, r):
    """|V(B)/V(IN)| of one half of the ideal section: the Sallen-Key half with C1 = m C2 and one-pole buffers."""
    s = 2j * math.pi * frequency
    loop = A0 / (1 + s * A0 / (2 * math.pi * FU))
    closed = loop / (1 + loop)
    c1 = M * C2
    return abs(closed / (1 + s * (2 * r * C2 + r * c1 * (1 - closed)) + s * s * r * r * c1 * C2))


@pytest.mark.parametrize("steps, tolerance_db, tolerance_fundamental", [(16, 0.1, 5e-4), (64, 0.01, 1e-4)])
def test_ideal_stage_by_hand(tmp_path, steps, tolerance_db, tolerance_fundamental):
    """The thd bench on the ideal section with k2 = 0.02/V on the P half and k3 = 0.2/V^2 on both, at the
    bench's 16 steps in a 9th-harmonic period and at 64.

    With a = A sin wt at each buffer's output, A the 0.25 V input peak times the gain at 50 kHz, the
    difference holds 2A(1 + 0.75 k3 A^2) of fundamental, k2 A^2/2 of second and k3 A^3/2 of third
    harmonic, and nothing above. At 16 steps ngspice's own step and tolerances put hd3 0.045 dB high (it
    falls as the step squared, to 0.002 dB at 64 steps and 0.0002 dB at 256), so the bench's steps are held
    to 0.1 dB and 0.05 % of the fundamental, and 64 steps to 0.01 dB and 0.01 %. A factor of 2 is 6 dB, and
    the vpp/2 drive of an earlier trial doubles fund_vpp."""
    k2, k3 = 0.02, 0.2
    r_ideal = 1 / (2 * math.pi * F0 * C2 * math.sqrt(M))
    gk = 1 / (r_ideal * (START["vc_typ_cold"] - VT))
    text = spice.ideal_deck("thd_tb", stage_case(), tmp_path, 0, m=M, c2=C2, gk=gk, vt=VT, fu=FU, k2=k2, k3=k3)
    tone = ".param fin=50k vpp=1 settling=1 periods=1 steps=16"
    assert text.count(tone) == 1
    text = text.replace(tone, tone.replace("steps=16", f"steps={steps}"))
    code, output, figures = spice.run(text, tmp_path)
    assert code == 0, output[-2000:]
    assert not re.search(r"(?im)^\s*error|no such vector", output), output[-3000:]
    print((tmp_path / "thd_window.txt").read_text())

    # Hand figures at the VC that the bench reports
    r = 1 / (gk * (figures["vc"] - VT))
    amplitude = 0.25 * output_gain(50e3, r)
    fundamental = 2 * amplitude * (1 + 0.75 * k3 * amplitude ** 2)
    second = k2 * amplitude ** 2 / 2
    third = k3 * amplitude ** 3 / 2
    hand = {"hd2_db": 20 * math.log10(second / fundamental), "hd3_db": 20 * math.log10(third / fundamental),
            "thd_db": 20 * math.log10(math.hypot(second, third) / fundamental), "fund_vpp": 2 * fundamental}
    print(f"A {amplitude:.6f} V, hand: " + ", ".join(f"{name} {value:.5f}" for name, value in hand.items()))

    code, _, _, more = post(tmp_path)
    assert code == 0
    for name in ("hd2_db", "hd3_db", "thd_db"):
        assert more[name] == pytest.approx(hand[name], abs=tolerance_db), name
    assert more["fund_vpp"] == pytest.approx(hand["fund_vpp"], rel=tolerance_fundamental)
    assert all(more[f"hd{order}_db"] < -120 for order in range(4, 10))
    assert figures["f0_error_pct"] < 0.01


def test_untuned_section_runs_no_transient(tmp_path):
    """Fixed resistors of half the ideal value put f0 above the sweep at every VC, so the search finds no -90
    degree point. The deck then runs no transient and writes tuned = 0, and the post script fails."""
    r_ideal = 1 / (2 * math.pi * F0 * C2 * math.sqrt(M))
    text = spice.ideal_deck("thd_tb", stage_case(), tmp_path, 0, m=M, c2=C2, rfix=r_ideal / 2, fu=1e12)
    code, output, figures = spice.run(text, tmp_path)
    assert code == 0, output[-2000:]
    assert "f0_error_pct" not in figures
    assert "no transient was run" in output
    assert not (tmp_path / "thd_wave.txt").exists()
    assert_failed(*post(tmp_path)[:3], "no -90 degree point")


# The thd and thd576 decks against the tune deck

def test_decks_differ_in_the_tone_alone():
    """Both decks hold the tune deck's section, sources, feeds and includes, and add the same two sine sources
    and the transient fragment, with their own frequency, amplitude and counts."""
    def body(name):
        text = spice.bench(name)
        return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    tune = body("tune_tb")
    head = [line for line in tune[:tune.index(f".include {SEARCH}") + 1] if not line.startswith(("Vinp", "Vinn"))]
    for name, tone in (("thd_tb", ".param fin=50k vpp=1 settling=1 periods=1 steps=16"),
                       ("thd576_tb", ".param fin=576k vpp=0.5 settling=2 periods=1 steps=16")):
        lines = body(name)
        print(name, tone)
        assert tone in lines
        assert "Vinp inp 0 dc {cm} ac 0.5 sin({cm} {vpp/4} {fin})" in lines
        assert "Vinn inn 0 dc {cm} ac 0.5 180 sin({cm} {-vpp/4} {fin})" in lines
        assert lines.index(f".include {SEARCH}") < lines.index(f".include {RUN}")
        assert [line for line in head if line not in lines] == []


def test_benches_name_what_may_fail():
    """The thd and thd576 entries list exactly the names that the search prints as failed, since the transient
    fragment prints none, and both run this post script."""
    printed = re.findall(r"(?m)^\s*echo \"?(\S+) = failed", SEARCH.read_text() + RUN.read_text())
    names = {name.replace("{$tune_half}", half) for name in printed for half in "pnd"}
    benches = {entry["name"]: entry for entry in tomllib.loads(CONFIG.read_text())["bench"]}
    for name in ("thd", "thd576"):
        print(name, benches[name])
        assert benches[name]["deck"] == f"build/xschem/{name}_tb.spice"
        assert benches[name]["post"] == "python3 xschem/thd_tb.py"
        assert sorted(benches[name]["may_fail"]) == sorted(names) == sorted(FAILABLE)


def test_vc_against_the_tune_bench(tmp_path):
    """The thd deck and the tune deck on the section's schematic at typ_cold: the same search from the same
    start on the same circuit, so the same VC and f0 error. The sine sources must leave the search alone."""
    def kit(name):
        return spice.bench(name).replace(".lib cornerMOShv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n",
                                         kitruns.corner_models(CORNERS["typ_cold"]) + ".param vdd=3.3\n", 1)
    results = {}
    for name in ("tune_tb", "thd_tb"):
        code, output, figures = spice.run(kit(name), tmp_path / name)
        assert code == 0, output[-2000:]
        assert output.count("Starting dynamic gmin stepping") == 0
        results[name] = figures
        print(name, {key: figures[key] for key in ("vc", "tune_steps", "f0_error_pct", "q_error_pct")})
    assert results["thd_tb"]["vc"] == pytest.approx(results["tune_tb"]["vc"], abs=1e-6)
    assert results["thd_tb"]["f0_error_pct"] == pytest.approx(results["tune_tb"]["f0_error_pct"], abs=1e-6)
    assert results["thd_tb"]["q_error_pct"] == pytest.approx(results["tune_tb"]["q_error_pct"], abs=1e-6)
    code, _, _, more = post(tmp_path / "thd_tb")
    assert code == 0
    assert more["fund_vpp"] == pytest.approx(1.0, rel=0.02)
