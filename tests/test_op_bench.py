# Operating-point and supply-rejection benches

import math
import re
import statistics
import sys
import tomllib

import pytest
from scipy import stats

import spice

sys.path.insert(0, str(spice.ROOT / "prototype"))

import kitruns  # noqa: E402

CASE = spice.ROOT / "tests/cases/ideal_section.spice"
CONFIG = spice.ROOT / "signoff/section4.toml"
LIMITS = tomllib.loads((spice.ROOT / "signoff/section4.limits.toml").read_text())
CORNERS = {corner["name"]: corner for corner in LIMITS["corner"]}
ROWS = {row["name"]: row for row in LIMITS["spec"]}
START = spice.SECTION_START
RISE = 1.30
RISE_HIGH = 1.45
VDD = 3.3
C2 = 1e-12
M = 6
GK = 1e-5
VT = 1.0
SAMPLES = 30


# Ideal sections

def case_text():
    """The ideal section with an input offset (vos) and a coupling from VDD (kdd, V/V) at each buffer's input,
    and the supply resistor as a parameter."""
    case = CASE.read_text()
    edits = [
        (".param c2=1p", ".param vos_p=0 vos_n=0 kdd_p=0 kdd_n=0 rdd=1meg c2=1p"),
        (".subckt ideal_buffer IN OUT VSS\nEGAIN drive VSS IN OUT {a0}\n",
         ".subckt ideal_buffer IN OUT VSS VDD vos=0 kdd=0\nEGAIN drive VSS plus OUT {a0}\n"
         "ESUPPLY plus shifted VDD VSS {kdd}\nVOS shifted IN {vos}\n"),
        ("XBUFP YP OUTP VSS ideal_buffer", "XBUFP YP OUTP VSS VDD ideal_buffer vos={vos_p} kdd={kdd_p}"),
        ("XBUFN YN OUTN VSS ideal_buffer", "XBUFN YN OUTN VSS VDD ideal_buffer vos={vos_n} kdd={kdd_n}"),
        ("RDD VDD VSS 1meg", "RDD VDD VSS {rdd}"),
    ]
    for old, new in edits:
        assert case.count(old) == 1, old
        case = case.replace(old, new)
    return case


def ideal(bench, tmp_path, temp=0, case=None, **values):
    """A bench on the ideal section, as signoff would run it at temp."""
    return spice.ideal_deck(bench, case or case_text(), tmp_path, temp, **values)


def run(tmp_path, text):
    code, output, figures = spice.run(text, tmp_path)
    print("\n".join(line for line in output.splitlines() if re.match(r"\w+ = ", line)))
    return code, output, figures


def assert_clean(code, output):
    """No error, and nothing that signoff reads as a void run."""
    assert code == 0, output[-2000:]
    assert not re.search(r"(?im)^\s*(error|warning from checkvalid)|no such vector", output), output[-3000:]


def string_resistance(vc):
    return 1 / (GK * (vc - VT))


def coupling_gain(frequency, vc):
    """V(OUT) over a unit source in series with the input of one half's ideal buffer, with the input grounded.

    With X = Y (1 + s R C2) from node Y and the current sum at X, V(Y) = d s R C1/D, so
    V(OUT) = d (D + s R C1)/D, with D = 1 + 2 s R C2 + s^2 R^2 C1 C2."""
    s = 2j * math.pi * frequency
    r = string_resistance(vc)
    c1 = M * C2
    denominator = 1 + 2 * s * r * C2 + s * s * r * r * c1 * C2
    return (denominator + s * r * c1) / denominator


# Kit-model decks

def with_models(text, models):
    """A deck with its own .lib lines swapped for the given models and the supply parameter."""
    text = re.sub(r"(?m)^\.lib .*\n", "", text)
    title, _, rest = text.partition("\n")
    return f"{title}\n{models}.param vdd={VDD}\n{rest}"


def on_kit(bench, corner="typ_cold"):
    """A bench on the schematics with the corner's kit models, as signoff would run it."""
    return with_models(spice.bench(bench), kitruns.corner_models(CORNERS[corner]))


def sampled(bench, figures, seeds, corner="typ_cold"):
    """A bench on the schematics with the kit's mismatch models, which draws one sample for each seed in one
    ngspice process: each sample is setseed, reset and the operating point, and prints the bench's own
    offset_mv line and the extra figure lines given.

    The deck must hold no .option seed, because ngspice seeds again from it at every reset."""
    text = spice.bench(bench)
    offset = re.search(r"(?m)^let offset_mv = .*$", text)[0]
    steps = "\n".join(f"setseed {seed}\nreset\nop\n{offset}\nprint offset_mv\n{figures}" for seed in seeds)
    control = f".control\noption numdgt=10\n{steps}\nquit\n.endc"
    text, count = re.subn(r"(?ms)^\.control\n.*?^\.endc", lambda match: control, text)
    assert count == 1
    return with_models(text, kitruns.corner_models(CORNERS[corner], mismatch=True))


def printed(output, name):
    return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)\s*$", output)]


# Offset

@pytest.mark.parametrize("vos_p, vos_n, wanted", [(5e-3, 0, 5.0), (0, 5e-3, -5.0), (5e-3, 2e-3, 3.0)])
def test_offset_sign(tmp_path, vos_p, vos_n, wanted):
    """An input offset in the P buffer raises OUTP and reads positive, one in the N buffer reads negative.

    Y sits at the input, since no DC current flows in the strings, so the output offset is the buffers' input
    offsets, P less N, times a0/(1 + a0). With a0 = 1e6 that is 5 nV short of the offset at 5 mV, and the
    circuit is linear, so 1e-4 mV holds it with room and is far below a swapped sign or a factor of 2."""
    code, output, figures = run(tmp_path, ideal("op_tb", tmp_path, vos_p=vos_p, vos_n=vos_n))
    assert_clean(code, output)
    print(f"offset: bench {figures['offset_mv']:.6f} mV, hand {wanted:.6f} mV")
    assert figures["offset_mv"] == pytest.approx(wanted, abs=1e-4)


# Supply and bias currents

@pytest.mark.parametrize("temp, vc, rise", [(49.9, "vc_typ_cold", 1.0), (50.1, "vc_typ_hot", RISE)])
def test_supply_and_bias_by_hand(tmp_path, temp, vc, rise):
    """VDD feeds 3.3 V/rdd and each bias input's 1 MOhm, which passes its pin's current. The bias rises 1.30
    times from 50 degC on (1.45 times for idd_max_ua), and VC is the sizing's typical VC for the temperature."""
    rdd = 100e3
    code, output, figures = run(tmp_path, ideal("op_tb", tmp_path, temp, rdd=rdd))
    assert_clean(code, output)
    pin = rise
    high = RISE_HIGH if rise > 1 else 1.0
    idd = 1e6 * VDD / rdd + 2 * pin
    print(f"hand: vc {START[vc]} V, idd {idd:.4f} uA, each pin {pin} uA, idd_max {idd - 2 * pin + 2 * high:.4f} uA")
    assert figures["vc"] == pytest.approx(START[vc], abs=1e-9)
    assert figures["idd_ua"] == pytest.approx(idd, rel=1e-6)
    assert figures["ibias_p_ua"] == pytest.approx(pin, rel=1e-6)
    assert figures["ibias_n_ua"] == pytest.approx(pin, rel=1e-6)
    assert figures["ibias_ua"] == pytest.approx(2 * pin, rel=1e-6)
    assert figures["idd_max_ua"] == pytest.approx(idd - 2 * pin + 2 * high, rel=1e-6)


@pytest.mark.parametrize("idd", [99.9, 100.1])
def test_supply_just_inside_and_past_the_row(tmp_path, idd):
    """A supply current 0.1 uA inside and past the 100 uA row reads within 1 nA, on its side of the row."""
    rdd = VDD / ((idd - 2) * 1e-6)
    code, output, figures = run(tmp_path, ideal("op_tb", tmp_path, rdd=rdd))
    assert_clean(code, output)
    assert figures["idd_ua"] == pytest.approx(idd, abs=1e-3)
    assert (figures["idd_ua"] <= ROWS["supply_current"]["max"]) == (idd < 100)


@pytest.mark.parametrize("shunted", ["p", "n"])
def test_bias_read_through_each_pin(tmp_path, shunted):
    """1 MOhm from one bias source's node to ground adds current at that pin beyond the source's set value.

    The pin's node V then satisfies (3.3 - V)/1 MOhm = 1 uA + V/1 MOhm, so V = 1.15 V and the pin carries
    2.15 uA, while the other pin carries its 1 uA. Both orders are run."""
    text = ideal("op_tb", tmp_path)
    source = re.search(rf"(?m)^Bibias_{shunted} .*$", text)[0]
    text = text.replace(source, f"{source}\nRshunt feed_{shunted} 0 1meg")
    code, output, figures = run(tmp_path, text)
    assert_clean(code, output)
    other = "n" if shunted == "p" else "p"
    assert figures[f"ibias_{shunted}_ua"] == pytest.approx(2.15, rel=1e-6)
    assert figures[f"ibias_{other}_ua"] == pytest.approx(1.0, rel=1e-6)
    assert figures["ibias_ua"] == pytest.approx(3.15, rel=1e-6)
    assert figures["idd_ua"] == pytest.approx(3.3 + 3.15, rel=1e-6)


# Supply rejection

@pytest.mark.parametrize("psrr", [39.9, 40.1])
@pytest.mark.parametrize("half", ["p", "n"])
def test_psrr_of_one_half_by_hand(tmp_path, half, psrr):
    """A coupling k from VDD into one buffer's input reaches that output as k (D + s R C1)/D (coupling_gain),
    and the difference carries all of it. k is set for 39.9 and 40.1 dB, either side of the row.

    The buffer is made ideal (fu = 1e12 Hz), so the hand figure holds to a0's 1e-6, and 0.01 dB is far below
    the 6 dB of a factor of 2. The other output carries nothing and reads the 200 dB clip."""
    vc = START["vc_typ_cold"]
    gain = abs(coupling_gain(100e3, vc))
    k = 10 ** (-psrr / 20) / gain
    print(f"|D + sRC1|/|D| = {gain:.6f} at {vc} V, k = {k:.6g}")
    code, output, figures = run(tmp_path, ideal("psrr_tb", tmp_path, fu=1e12, c2=C2, m=M, gk=GK, vt=VT,
                                                **{f"kdd_{half}": k}))
    assert_clean(code, output)
    other = "n" if half == "p" else "p"
    assert figures["vc"] == pytest.approx(vc, abs=1e-9)
    assert figures["psrr_db"] == pytest.approx(psrr, abs=0.01)
    assert figures[f"psrr_{half}_db"] == pytest.approx(psrr, abs=0.01)
    assert figures[f"psrr_{other}_db"] == 200
    assert (figures["psrr_db"] >= ROWS["psrr"]["min"]) == (psrr > 40)


def test_psrr_cancels_in_a_symmetric_section(tmp_path):
    """Equal coupling in both halves cancels exactly at the difference, which prints the 200 dB clip, never inf or
    nan, while each output reads its own hand figure."""
    vc = START["vc_typ_cold"]
    k = 1e-2
    wanted = -20 * math.log10(k * abs(coupling_gain(100e3, vc)))
    code, output, figures = run(tmp_path, ideal("psrr_tb", tmp_path, fu=1e12, c2=C2, m=M, gk=GK, vt=VT,
                                                kdd_p=k, kdd_n=k))
    assert_clean(code, output)
    print(f"each half by hand {wanted:.4f} dB")
    assert figures["psrr_db"] == 200
    assert figures["psrr_p_db"] == pytest.approx(wanted, abs=0.01)
    assert figures["psrr_n_db"] == pytest.approx(wanted, abs=0.01)
    assert not re.search(r"(?i)\b(inf|nan)\b", output)


def test_psrr_of_unequal_halves(tmp_path):
    """Coupling of k and 0.9 k leaves 0.1 k of the one-half figure at the difference, 20 dB below it, and the
    phase of the coupling is the same in both, so no quadrature term remains."""
    vc = START["vc_typ_cold"]
    k = 1e-2
    gain = abs(coupling_gain(100e3, vc))
    code, output, figures = run(tmp_path, ideal("psrr_tb", tmp_path, fu=1e12, c2=C2, m=M, gk=GK, vt=VT,
                                                kdd_p=0.9 * k, kdd_n=k))
    assert_clean(code, output)
    assert figures["psrr_db"] == pytest.approx(-20 * math.log10(0.1 * k * gain), abs=0.01)
    assert figures["psrr_p_db"] == pytest.approx(-20 * math.log10(0.9 * k * gain), abs=0.01)
    assert figures["psrr_n_db"] == pytest.approx(-20 * math.log10(k * gain), abs=0.01)


@pytest.mark.parametrize("node_sets", [True, False])
def test_psrr_missing_output_fails(tmp_path, node_sets):
    """A section whose OUTN reaches nothing inside leaves no net outn. The node set on it is an error, and without
    the node sets the difference and the N output read a vector that does not exist, which is an error too.
    Either way psrr_db and psrr_n_db are never printed, and the errors void the run."""
    case = case_text().replace("XBUFN YN OUTN VSS", "XBUFN YN OUTQ VSS").replace("C1N XN OUTN", "C1N XN OUTQ")
    text = ideal("psrr_tb", tmp_path, case=case, kdd_p=1e-2)
    if not node_sets:
        text, count = re.subn(r"(?m)^\.include \S*op_start\.spice\n", "", text)
        assert count == 1
    code, output, figures = run(tmp_path, text)
    print(output[-800:])
    assert re.search(r"(?im)^\s*error", output)
    assert "psrr_db" not in figures and "psrr_n_db" not in figures


# Missing or garbled inputs

@pytest.mark.parametrize("bench, figure", [("op_tb", "idd_ua"), ("psrr_tb", "psrr_db")])
@pytest.mark.parametrize("damage", ["start_missing", "start_garbled", "vc_missing"])
def test_missing_or_garbled_input_fails(tmp_path, bench, figure, damage):
    """A missing or garbled start file, or one without the cold VC, voids the run and prints no figure."""
    text = ideal(bench, tmp_path)
    start = str(spice.ROOT / "prototype/tune_start.spice")
    assert text.count(start) == 1
    changed = (spice.ROOT / "prototype/tune_start.spice").read_text()
    if damage == "start_missing":
        text = text.replace(start, str(tmp_path / "absent.spice"))
    elif damage == "start_garbled":
        (tmp_path / "start.spice").write_text(changed.replace("2.411", "2.4l1"))
        text = text.replace(start, str(tmp_path / "start.spice"))
    else:
        (tmp_path / "start.spice").write_text(re.sub(r"vc_typ_cold=\S+ ", "", changed))
        text = text.replace(start, str(tmp_path / "start.spice"))
    code, output, figures = spice.run(text, tmp_path)
    print(output[-1200:])
    assert re.search(r"(?im)^\s*error|undefined|could not|cannot", output)
    assert figure not in figures and "vc" not in figures


# Configuration

@pytest.mark.parametrize("bench, deck, names", [
    ("op", "build/xschem/op_tb.spice", {"idd_ua", "offset_mv"}),
    ("psrr", "build/xschem/psrr_tb.spice", {"psrr_db"})])
def test_configuration_runs_the_decks(bench, deck, names):
    """The configuration's entry runs the netlisted deck with nothing that may fail, and the rows read figures
    that the deck prints."""
    entry = next(entry for entry in tomllib.loads(CONFIG.read_text())["bench"] if entry["name"] == bench)
    assert entry["deck"] == deck and "may_fail" not in entry and "post" not in entry
    read = {row["figure"].split(".")[1] for row in ROWS.values() if row["figure"].startswith(f"{bench}.")}
    text = spice.bench(f"{bench}_tb")
    print(f"{bench}: rows read {sorted(read)}")
    assert read == names
    assert all(re.search(rf"(?m)^print {name}$", text) for name in read)
    assert "tune_search.ctl" not in text


# The section's schematic on the kit models

def test_schematic_supply_is_twice_the_buffers(tmp_path):
    """At typ_cold the section draws twice what the buffer's own testbench draws with the same 1 uA feed and
    0.8 V input, bias included: each buffer sits at the same operating point, and the strings and the array
    carry no DC current. Only the strings' junction leakage and the solver's tolerance remain, so 0.1 %
    (66 nA) holds it, while leaving out the two bias currents would be 3 % off."""
    code, output, section = run(tmp_path / "section", on_kit("op_tb"))
    assert_clean(code, output)
    assert output.count("gmin stepping") == 0

    text, count = re.subn(r"(?s)(print idd_ua\n).*?(^quit)", r"\1\2", on_kit("buffer_tb"), flags=re.M)
    assert count == 1
    code, output, buffer = run(tmp_path / "buffer", text)
    assert_clean(code, output)
    print(f"section {section['idd_ua']:.6f} uA, twice the buffer {2 * buffer['idd_ua']:.6f} uA")
    assert section["ibias_ua"] == pytest.approx(2.0, rel=1e-6)
    assert section["idd_ua"] == pytest.approx(2 * buffer["idd_ua"], rel=1e-3)
    assert section["idd_max_ua"] == pytest.approx(section["idd_ua"], rel=1e-9)


def test_schematic_figures_do_not_depend_on_vc(tmp_path):
    """Op's figures at VC = 2.2 V and 2.9 V agree on the schematic at typ_cold, since no DC current flows in the
    strings. 1 nA of supply current and 1e-4 mV of offset hold them: a DC current of 1.4 pA in a 70 kOhm
    string would already move Y by the latter."""
    figures = {}
    for vc in (2.2, 2.9):
        text, count = re.subn(r"(?m)^Bvc .*$", f"Vc vc 0 dc {vc}", on_kit("op_tb"))
        assert count == 1
        code, output, figures[vc] = run(tmp_path / str(vc), text)
        assert_clean(code, output)
        assert figures[vc]["vc"] == pytest.approx(vc)
    low, high = figures[2.2], figures[2.9]
    assert high["idd_ua"] == pytest.approx(low["idd_ua"], abs=1e-3)
    assert high["offset_mv"] == pytest.approx(low["offset_mv"], abs=1e-4)
    assert high["ibias_ua"] == pytest.approx(low["ibias_ua"], abs=1e-6)


def test_schematic_psrr_halves_alike(tmp_path):
    """The schematic's halves are equal, so the difference reads the 200 dB clip, and each output reads the
    same finite rejection."""
    code, output, figures = run(tmp_path, on_kit("psrr_tb"))
    assert_clean(code, output)
    assert figures["psrr_db"] == 200
    assert 20 < figures["psrr_p_db"] < 200
    assert figures["psrr_n_db"] == pytest.approx(figures["psrr_p_db"], abs=1e-3)


# Mismatch samples in one process

def test_seed_and_reset_draw_the_sample_of_the_seed_option(tmp_path):
    """setseed 3 and reset draw exactly what a fresh run with .option seed=3 draws, which is how signoff
    seeds a sample, so the one-process samples below are the samples that signoff would draw on the schematics."""
    code, output, figures = run(tmp_path / "loop", sampled("op_tb", "", [3]))
    assert_clean(code, output)
    looped = printed(output, "offset_mv")

    models = kitruns.corner_models(CORNERS["typ_cold"], mismatch=True) + ".option seed=3\n"
    code, output, figures = run(tmp_path / "option", with_models(spice.bench("op_tb"), models))
    assert_clean(code, output)
    print(f"setseed and reset {looped}, .option seed {figures['offset_mv']}")
    assert len(looped) == 1 and abs(looped[0]) > 0.01
    assert looped[0] == pytest.approx(figures["offset_mv"], rel=1e-6)


def test_offset_sigma_against_the_buffers(tmp_path):
    """30 samples of the section and of the buffer's own offset bench at typ_cold, each in one ngspice process.

    In every sample the section's offset is the P buffer's own offset less the N buffer's (Y sits at the
    input), within 1e-6 mV. The two buffers draw independently, so the section's sigma is sqrt(2) times the
    buffer's. Two sigmas of 30 samples each scatter as the root of an F(29, 29) variable, whose two-sided 99 %
    range gives 0.61 to 1.64 for the ratio: the fixed seeds make the ratio a fixed number inside it, and a
    factor of 2 in either sigma puts it outside."""
    seeds = range(1, SAMPLES + 1)
    own = "let own_p = 1000*(v(outp) - v(xdut.yp))\nprint own_p\nlet own_n = 1000*(v(outn) - v(xdut.yn))\nprint own_n"
    code, output, figures = run(tmp_path / "section", sampled("op_tb", own, seeds))
    assert_clean(code, output)
    section = printed(output, "offset_mv")
    parts = list(zip(printed(output, "own_p"), printed(output, "own_n")))
    code, output, figures = run(tmp_path / "buffer", sampled("buffer_op_tb", "", seeds))
    assert_clean(code, output)
    buffer = printed(output, "offset_mv")

    assert len(section) == len(parts) == len(buffer) == SAMPLES
    assert len(set(section)) == SAMPLES and len(set(buffer)) == SAMPLES
    for offset, (p, n) in zip(section, parts):
        assert offset == pytest.approx(p - n, abs=1e-6)
    sigma = statistics.stdev(section)
    sigma_buffer = statistics.stdev(buffer)
    bound = math.sqrt(stats.f.ppf(0.995, SAMPLES - 1, SAMPLES - 1))
    ratio = sigma / (math.sqrt(2) * sigma_buffer)
    print(f"section mean {statistics.mean(section):.4f} mV sigma {sigma:.4f} mV; buffer mean "
          f"{statistics.mean(buffer):.4f} mV sigma {sigma_buffer:.4f} mV; ratio {ratio:.4f} inside "
          f"{1 / bound:.3f} to {bound:.3f}")
    assert 1 / bound < ratio < bound


@pytest.mark.xfail(strict=True, reason="an output on C1 with no buffer driving it solves through ngspice's transient "
                   "operating point with warnings only, so psrr_db is printed")
def test_psrr_undriven_output_fails(tmp_path):
    """A section whose N buffer drives another net, so that OUTN hangs on C1N alone, must void the run."""
    case = case_text().replace("XBUFN YN OUTN VSS", "XBUFN YN OUTQ VSS")
    code, output, figures = run(tmp_path, ideal("psrr_tb", tmp_path, case=case, kdd_p=1e-2))
    print("\n".join(line for line in output.splitlines() if "singular" in line or "gmin" in line or "op " in line))
    assert "psrr_db" not in figures
