# Noise bench and its post script on synthetic spectra and ideal sections of known noise

import math
import re
import sys
import tomllib
from pathlib import Path

import pytest
from scipy.integrate import quad

import spice

sys.path.insert(0, str(spice.ROOT / "prototype"))
sys.path.insert(0, str(spice.ROOT / "xschem"))

import kitruns  # noqa: E402
import noise_tb  # noqa: E402

CASE = spice.ROOT / "tests/cases/noise_section.spice"
CONFIG = spice.ROOT / "signoff/section4.toml"
LIMITS = spice.ROOT / "signoff/section4.limits.toml"
FRAGMENT = spice.ROOT / "xschem/tune_search.ctl"
CORNERS = spice.SECTION_CORNERS
TARGET = spice.SECTION_TARGET
F0 = TARGET["f0_target"]
Q0 = TARGET["q_target"]
M = 4 * Q0 ** 2
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
LOW, HIGH = 10.0, 5e6
PPD = 20
STEP = math.log(10) / PPD
FAILABLE = spice.SEARCH_FAILABLE


def noise_row():
    return next(row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "noise")


# Post script on synthetic spectra

def deck_grid():
    """The deck's frequencies: 20 a decade from 10 Hz up to the last below 5 MHz, then 5 MHz."""
    frequencies = []
    step = 0
    while LOW * 10 ** (step / PPD) < HIGH:
        frequencies.append(LOW * 10 ** (step / PPD))
        step += 1
    return frequencies + [HIGH]


def write_spectrum(folder, density, frequencies=None):
    """A spectrum file as the deck's wrdata writes it, with density(f) in V/rtHz."""
    frequencies = deck_grid() if frequencies is None else frequencies
    path = folder / noise_tb.SPECTRUM
    path.write_text("".join(f" {f:.10e}  {density(f):.10e} \n" for f in frequencies))
    return path


def post(folder):
    """Run the post script as signoff does."""
    code, out, err, figures = spice.post("xschem/noise_tb.py", folder)
    return code, out + err, figures


def power_law_rms(scale, exponent):
    """rms from 10 Hz to 5 MHz of the power density scale*f^exponent, by hand."""
    if exponent == -1:
        return math.sqrt(scale * math.log(HIGH / LOW))
    return math.sqrt(scale * (HIGH ** (exponent + 1) - LOW ** (exponent + 1)) / (exponent + 1))


@pytest.mark.parametrize("exponent, scale", [(0, (20e-9) ** 2), (-1, 1e-12), (2, 1e-28), (-4, 1e-3)])
def test_power_law_spectrum_reads_back(tmp_path, exponent, scale):
    """White, 1/f, rising and f^-4 power densities, whose integrals over the band are known in closed form. The
    post takes each segment as a power law, so it is exact on every grid, and the spot densities too."""
    write_spectrum(tmp_path, lambda f: math.sqrt(scale * f ** exponent))
    status, text, figures = post(tmp_path)
    expected = power_law_rms(scale, exponent) * 1e6
    print(f"f^{exponent}: hand {expected:.6g} uV")
    assert status == 0
    assert figures["out_uvrms"] == pytest.approx(expected, rel=1e-5)
    assert figures["out_nv_1k"] == pytest.approx(math.sqrt(scale * 1e3 ** exponent) * 1e9, rel=1e-5)
    assert figures["out_nv_1m"] == pytest.approx(math.sqrt(scale * 1e6 ** exponent) * 1e9, rel=1e-5)


def test_coarse_flicker_grid_is_exact(tmp_path):
    """1/f on five points a decade, the widest step that the post takes, where a trapezoid on the power
    would read 3.6 % high: still exact."""
    frequencies = [LOW * 10 ** (step / 5) for step in range(29)] + [HIGH]
    write_spectrum(tmp_path, lambda f: math.sqrt(1e-12 / f), frequencies)
    status, text, figures = post(tmp_path)
    assert status == 0
    assert figures["out_uvrms"] == pytest.approx(power_law_rms(1e-12, -1) * 1e6, rel=1e-5)


def test_spot_densities_between_grid_points(tmp_path):
    """A white floor with a 1/f corner at 30 kHz, read at 1 kHz and 1 MHz on a grid that misses both."""
    frequencies = [LOW * 10 ** ((step + 0.5) / PPD) for step in range(113)]
    density = lambda f: 10e-9 * math.sqrt(1 + 30e3 / f)
    write_spectrum(tmp_path, density, [LOW] + frequencies + [HIGH])
    status, text, figures = post(tmp_path)
    assert status == 0
    assert figures["out_nv_1k"] == pytest.approx(density(1e3) * 1e9, rel=1e-3)
    assert figures["out_nv_1m"] == pytest.approx(density(1e6) * 1e9, rel=1e-3)


@pytest.mark.parametrize("scale, past", [(1.001, True), (0.999, False)])
def test_row_just_past_and_inside(tmp_path, scale, past):
    """A white spectrum 0.1 % above and below the row's limit over the band reads on its own side of it."""
    limit = noise_row()["max"]
    density = scale * limit * 1e-6 / math.sqrt(HIGH - LOW)
    write_spectrum(tmp_path, lambda f: density)
    status, text, figures = post(tmp_path)
    assert status == 0
    assert figures["out_uvrms"] == pytest.approx(scale * limit, rel=1e-6)
    assert (figures["out_uvrms"] > limit) == past


DAMAGES = ["missing", "empty", "garbled", "columns", "short", "late", "long", "early", "falling", "repeated",
           "gap", "zero", "negative", "nan", "inf"]


@pytest.mark.parametrize("damage", DAMAGES)
def test_damaged_spectrum_fails(tmp_path, damage):
    """A missing or garbled file, a band that stops short, starts late or runs past its edges, frequencies
    that fall, repeat or skip, or a density that is zero, negative, nan or infinite: no figure, an error."""
    path = write_spectrum(tmp_path, lambda f: 30e-9)
    lines = path.read_text().splitlines()
    middle = 60
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        lines = []
    elif damage == "garbled":
        lines[middle] = lines[middle].replace("e-08", "e-O8")
    elif damage == "columns":
        lines[middle] += " 3.0000000000e-08"
    elif damage == "short":
        lines = lines[:-1]
    elif damage == "late":
        lines = lines[1:]
    elif damage == "long":
        lines.append(" 5.6000000000e+06  3.0000000000e-08 ")
    elif damage == "early":
        lines.insert(0, " 9.0000000000e+00  3.0000000000e-08 ")
    elif damage == "falling":
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    elif damage == "repeated":
        lines.insert(middle, lines[middle])
    elif damage == "gap":
        lines = lines[:middle] + lines[middle + 5:]
    else:
        value = {"zero": "0.0000000000e+00", "negative": "-3.0000000000e-08", "nan": "nan", "inf": "inf"}[damage]
        frequency = lines[middle].split()[0]
        lines[middle] = f" {frequency}  {value} "
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    status, text, figures = post(tmp_path)
    assert status != 0 and "noise_tb: error:" in text
    assert not figures


# Ideal sections of known noise (design review R2)

def resistance(c2):
    """R of both resistors for f0 on the target with C1 = 4 Q^2 C2."""
    return 1 / (2 * math.pi * F0 * c2 * math.sqrt(M))


def half_gains(f, c2):
    """|V(OUT)|^2 per V^2 of a noise voltage in series with Ra and with Rb, for a unity buffer:
    1/D and (1 + s R C1)/D with D = 1 + 2 s R C2 + s^2 R^2 C1 C2."""
    r = resistance(c2)
    s = 2j * math.pi * f
    d = 1 + 2 * s * r * c2 + s * s * r * r * M * c2 * c2
    return 1 / abs(d) ** 2, abs(1 + s * r * M * c2) ** 2 / abs(d) ** 2


def density(f, c2):
    """Differential output noise density of two halves at 27 C, V/rtHz."""
    thermal = 4 * BOLTZMANN * (27 + KELVIN) * resistance(c2)
    return math.sqrt(2 * thermal * sum(half_gains(f, c2)))


def band_rms(c2):
    """rms over the band by quadrature of the closed form on log frequency."""
    power, _ = quad(lambda x: density(math.exp(x), c2) ** 2 * math.exp(x), math.log(LOW), math.log(HIGH),
                    limit=500, epsabs=0, epsrel=1e-10)
    return math.sqrt(power)


def ideal_deck(tmp_path, c2, **values):
    values = dict(dict(c2=c2, m=M, rs=resistance(c2)), **values)
    return spice.ideal_deck("noise_tb", CASE.read_text(), tmp_path, 27, **values)


def run_ideal(tmp_path, text):
    code, output, figures = spice.run(text, tmp_path)
    print("\n".join(line for line in output.splitlines() if re.match(r"\w+ = ", line) and "tune_" not in line))
    assert code == 0, output[-2000:]
    assert not re.search(r"(?im)^\s*(error|warning)|no such vector", output), output[-3000:]
    return output, figures


@pytest.mark.parametrize("c2, review_uv", [(0.5e-12, 244.0), (1e-12, 173.0)])
def test_ideal_section_against_review(tmp_path, c2, review_uv):
    """Two equal resistors and C1 = 4 Q^2 C2 in each half, with noiseless unity buffers at 27 C: the bench reads
    the review's figure within 2 %, and the closed form's integral within 0.5 %. On 20 points a decade the
    power-law segments read about 0.2 % low across the peak at f0, where the log density bends most. The spot
    densities follow the closed form, and at 1 kHz the two resistors of each half in series by hand."""
    output, figures = run_ideal(tmp_path, ideal_deck(tmp_path, c2))
    assert figures["f0_error_pct"] < 0.01
    status, text, more = post(tmp_path)
    assert status == 0
    exact = band_rms(c2) * 1e6
    hand_1k = math.sqrt(2 * 4 * BOLTZMANN * (27 + KELVIN) * 2 * resistance(c2)) * 1e9
    print(f"C2 {c2 * 1e12:g} pF: bench {more['out_uvrms']:.2f} uV, closed form {exact:.2f} uV, review {review_uv} uV; "
          f"1 kHz bench {more['out_nv_1k']:.3f} nV/rtHz, by hand {hand_1k:.3f}")
    assert more["out_uvrms"] == pytest.approx(review_uv, rel=0.02)
    assert more["out_uvrms"] == pytest.approx(exact, rel=0.005)
    assert more["out_nv_1k"] == pytest.approx(hand_1k, rel=1e-3)
    assert more["out_nv_1m"] == pytest.approx(density(1e6, c2) * 1e9, rel=1e-3)


def test_post_against_ngspice_total(tmp_path):
    """The post's integral against ngspice's onoise_total over ngspice's own grid, which ends at the last step
    below 5 MHz (the spectrum less its appended 5 MHz point), at C2 = 1 pF.

    Both take each segment as a power law, ngspice for each noise source and the post for their sum. A sum of
    power laws is log-convex, so the post reads high and never low. In a segment of h = ln(10)/20 in log
    frequency it reads high by at most exp(h^2/8 * max w(1 - w)(a - b)^2) in power, with a and b the log slopes
    of the two sources' powers and w their shares. Here a - b is the slope of 1/|1 + s R C1|^2, which lies
    between -2 and 0, so the power reads at most exp(h^2/8) = 1.0017 times high, and the rms exp(h^2/16). The
    closed form's density at 5 MHz also checks the appended point, which is a noise analysis of its own."""
    text = ideal_deck(tmp_path, 1e-12)
    text, count = re.subn(r"(?m)^(\s*noise v\(outp,outn\) vinp dec \$noise_ppd 10 5e6\n)", r"\1print onoise_total\n",
                          text)
    assert count == 1
    output, figures = run_ideal(tmp_path, text)
    points = noise_tb.read_spectrum(tmp_path / noise_tb.SPECTRUM)
    frequencies = [f for f, _ in points]
    assert len(points) == len(deck_grid())
    assert frequencies == [pytest.approx(f, rel=1e-9) for f in deck_grid()]
    ours = noise_tb.rms(points[:-1])
    ratio = ours / figures["onoise_total"]
    print(f"post {ours * 1e6:.4f} uV, ngspice {figures['onoise_total'] * 1e6:.4f} uV over 10 Hz to "
          f"{frequencies[-2]:.6g} Hz, ratio - 1 = {ratio - 1:.3g}, bound {math.exp(STEP ** 2 / 16) - 1:.3g}")
    assert 1 - 1e-7 <= ratio <= math.exp(STEP ** 2 / 16)
    assert points[-1][1] == pytest.approx(density(HIGH, 1e-12), rel=1e-3)


def test_failed_search_writes_no_spectrum(tmp_path):
    """Resistors twice the tuned value put f0 an octave low at every VC, outside the search's sweep: the deck
    writes no spectrum, so the post fails and out_uvrms is never printed at an untuned VC."""
    text = ideal_deck(tmp_path, 1e-12, rs=2 * resistance(1e-12))
    code, output, figures = spice.run(text, tmp_path)
    print("\n".join(line for line in output.splitlines() if "failed" in line or line.startswith("noise:")))
    assert code == 0
    assert "f0_error_pct = failed" in output and "noise: no spectrum written at an untuned VC" in output
    assert not (tmp_path / noise_tb.SPECTRUM).exists()
    status, text, more = post(tmp_path)
    assert status != 0 and "missing" in text and "out_uvrms" not in more


# The deck against the tune bench and the configuration

def includes(text):
    return re.findall(r"(?m)^\.include (\S+)", text)


def test_deck_follows_the_tune_bench():
    """The same four includes as the tune bench in the same order, no KLU after the search, whose last solver
    option is sparse, and the band's edges as the post reads them."""
    noise = spice.bench("noise_tb")
    print("\n".join(includes(noise)))
    assert includes(noise) == includes(spice.bench("tune_tb"))
    assert [Path(path).name for path in includes(noise)] == ["section4.spice", "tune_start.spice",
                                                              "op_start.spice", "tune_search.ctl"]
    after = noise.split(".include")[-1]
    assert not re.search(r"(?im)^\s*(option|set)\b.*\bklu\b", after)
    options = re.findall(r"(?m)^option (klu|sparse)\b", FRAGMENT.read_text())
    assert options[-1] == "sparse"
    assert re.search(r"(?m)^\s*noise v\(outp,outn\) vinp dec \$noise_ppd 10 5e6$", noise)
    assert re.search(r"(?m)^\s*noise v\(outp,outn\) vinp dec 1 5e6 6e6$", noise)
    assert noise_tb.BAND == (LOW, HIGH)


def test_bench_entry_names_what_may_fail():
    """The noise bench's entry names this deck and post, and its may_fail lists what the search can print as
    failed and nothing else."""
    bench = next(entry for entry in tomllib.loads(CONFIG.read_text())["bench"] if entry["name"] == "noise")
    assert bench["deck"] == "build/xschem/noise_tb.spice"
    assert bench["post"] == "python3 xschem/noise_tb.py"
    printed = re.findall(r"(?m)^\s*echo \"?(\S+) = failed", FRAGMENT.read_text() + spice.bench("noise_tb"))
    names = {name.replace("{$tune_half}", half) for name in printed for half in "pnd"}
    print(sorted(names))
    assert sorted(bench["may_fail"]) == sorted(names) == sorted(FAILABLE)
    assert noise_row()["figure"] == "noise.out_uvrms"


def test_schematic_vc_matches_tune(tmp_path):
    """The noise and tune benches on the section's schematic at typ_cold with the kit models: the search gives
    the same VC and f0 error in both, and the noise deck's spectrum passes the post."""
    corner = kitruns.corner_models(CORNERS["typ_cold"]) + ".param vdd=3.3\n"
    found = {}
    for name in ("tune_tb", "noise_tb"):
        text = spice.bench(name).replace(".lib cornerMOShv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n", corner, 1)
        assert corner in text
        code, output, figures = spice.run(text, tmp_path / name)
        assert code == 0, output[-2000:]
        assert not re.search(r"(?im)^\s*error|no such vector", output), output[-3000:]
        assert output.count("Starting dynamic gmin stepping") == 0
        print(f"{name}: vc {figures['vc']:.6f} V, f0_error_pct {figures['f0_error_pct']:.5f}")
        found[name] = figures
    assert found["noise_tb"]["vc"] == pytest.approx(found["tune_tb"]["vc"], abs=1e-6)
    assert found["noise_tb"]["f0_error_pct"] == pytest.approx(found["tune_tb"]["f0_error_pct"], abs=1e-6)
    status, text, more = post(tmp_path / "noise_tb")
    assert status == 0 and 0 < more["out_uvrms"] < 1e3
