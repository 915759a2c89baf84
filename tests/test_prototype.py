# Bessel prototype tests

import importlib.util
import json
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq
from scipy.special import erfinv

import guard

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "prototype" / "bessel.py"
REFERENCE = ROOT / "prototype" / "sections.json"
F3DB = 576e3
BANDWIDTH = 0.5 * 1.152e6


def load_script():
    spec = importlib.util.spec_from_file_location("bessel", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bessel = load_script()


def run_script(*arguments, env=None):
    return guard.run([sys.executable, str(SCRIPT), *arguments], str(SCRIPT), cwd=ROOT, env=env,
                     capture_output=True, text=True)


def reference_sections():
    document = json.loads(REFERENCE.read_text())
    return [(section["f0_hz"], section["q"]) for section in document["sections"]]


def polynomial_sections(order, f3db):
    # Build the reverse Bessel polynomial, highest power first
    coefficients = [
        math.factorial(2 * order - k) / (2 ** (order - k) * math.factorial(k) * math.factorial(order - k))
        for k in range(order, -1, -1)
    ]

    # Find the -3 dB point of a0 / theta(s)
    def magnitude(w):
        return abs(coefficients[-1] / np.polyval(coefficients, 1j * w))

    corner = brentq(lambda w: magnitude(w) - 1 / math.sqrt(2), 1e-3, 10.0 * order, xtol=1e-14)

    # Scale the roots and pair them
    poles = np.roots(coefficients) * 2 * math.pi * f3db / corner
    poles = poles[poles.imag > 0]
    sections = [(abs(pole) / (2 * math.pi), abs(pole) / (2 * abs(pole.real))) for pole in poles]
    return sorted(sections, key=lambda section: section[1])


def results_from(stdout):
    lines = [line.split(" = ") for line in stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_sections_match_polynomial_roots():
    expected = polynomial_sections(8, F3DB)
    for name, sections in [("script", bessel.bessel_sections(8, F3DB)), ("reference", reference_sections())]:
        print(f"checking {name} table against the polynomial roots")
        assert len(sections) == 4
        for (f0, q), (expected_f0, expected_q) in zip(sections, expected):
            assert f0 == pytest.approx(expected_f0, rel=1e-4)
            assert q == pytest.approx(expected_q, rel=1e-4)


def test_gaussian_step_closed_form():
    # Pick the time where the erf argument is exactly 1
    t = math.sqrt(math.log(2) / 2) / (math.pi * BANDWIDTH)
    expected = 0.5 * (1 + math.erf(math.sqrt(2 / math.log(2)) * math.pi * BANDWIDTH * t))
    assert expected == pytest.approx(0.5 * (1 + math.erf(1.0)), abs=1e-15)
    assert float(bessel.gaussian_step(t, BANDWIDTH)) == pytest.approx(expected, abs=1e-6)

    # Integrate the impulse response up to the same time
    def impulse(x):
        return math.sqrt(2 * math.pi / math.log(2)) * BANDWIDTH * math.exp(-2 * (math.pi * BANDWIDTH * x) ** 2 / math.log(2))

    integral = 0.5 + quad(impulse, 0, t, epsabs=1e-12)[0]
    assert float(bessel.gaussian_step(t, BANDWIDTH)) == pytest.approx(integral, abs=1e-6)


def test_cascade_corner_from_reference():
    sections = reference_sections()

    def magnitude(f):
        response = 1.0
        for f0, q in sections:
            response /= 1 - (f / f0) ** 2 + 1j * f / (f0 * q)
        return abs(response)

    corner = brentq(lambda f: magnitude(f) - 1 / math.sqrt(2), F3DB / 10, F3DB * 3)
    print(f"cascade -3 dB point {corner:.1f} Hz")
    assert abs(corner / F3DB - 1) < 1e-3


def test_fresh_run_matches_reference(tmp_path):
    out = tmp_path / "prototype"
    result = run_script("--out", str(out))
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # Compare with the committed table
    assert (out / "sections.json").read_bytes() == REFERENCE.read_bytes()
    assert (out / "step.png").stat().st_size > 0
    fourth = json.loads(REFERENCE.read_text())["sections"][3]
    assert fourth["index"] == 4
    assert round(fourth["f0_hz"] / 1e3, 1) == 1260.7
    assert round(fourth["q"], 4) == 1.2257

    # Compare the bench targets with the table
    targets = (out / "section4.spice").read_text()
    assert targets == (ROOT / "prototype" / "section4.spice").read_text()
    assert f".param f0_target={fourth['f0_hz']:.1f}\n" in targets
    assert f".param q_target={fourth['q']:.6f}\n" in targets

    # Check the printed figures against step.json and the Gaussian rise time
    printed = results_from(result.stdout)
    step = json.loads((out / "step.json").read_text())
    for name, value in printed.items():
        assert step[name] == value
    gaussian_rise = 2 * erfinv(0.8) / (math.sqrt(2 / math.log(2)) * math.pi * BANDWIDTH)
    assert printed["gaussian_rise_10_90_ns"] == pytest.approx(gaussian_rise * 1e9, abs=0.1)
    assert 0 < printed["max_step_difference"] < 0.05


@pytest.mark.parametrize("arguments", [
    ["--order", "0"],
    ["--order", "7"],
    ["--order", "66"],
    ["--order", "8.5"],
    ["--f3db", "-576e3"],
    ["--f3db", "0"],
    ["--f3db", "abc"],
    ["--f3db", "inf"],
    ["--bt", "nan"],
    ["--bitrate", ""],
], ids=" ".join)
def test_bad_input_fails(tmp_path, arguments):
    out = tmp_path / "out"
    result = run_script(*arguments, "--out", str(out))
    print(result.stderr.strip().splitlines()[-1])
    assert result.returncode != 0
    assert "bessel.py: error:" in result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("order", [2, 64])
def test_order_limits_accepted(tmp_path, order):
    assert bessel.main(["--order", str(order), "--out", str(tmp_path)]) == 0
    sections = json.loads((tmp_path / "sections.json").read_text())["sections"]
    assert len(sections) == order // 2


def test_low_frequency_scales(tmp_path, capsys):
    # Scale every frequency down by the default -3 dB point
    assert bessel.main(["--f3db", "1", "--bitrate", "2", "--out", str(tmp_path)]) == 0
    low = results_from(capsys.readouterr().out)
    assert bessel.main(["--out", str(tmp_path)]) == 0
    nominal = results_from(capsys.readouterr().out)
    assert low["gaussian_rise_10_90_ns"] == pytest.approx(nominal["gaussian_rise_10_90_ns"] * F3DB, rel=1e-4)
    assert low["bessel_rise_10_90_ns"] == pytest.approx(nominal["bessel_rise_10_90_ns"] * F3DB, rel=1e-4)


def test_mismatched_bandwidth_fails(tmp_path):
    with pytest.raises(SystemExit) as error:
        bessel.main(["--f3db", "1", "--out", str(tmp_path / "out")])
    assert "too far apart" in str(error.value.code)
    assert not (tmp_path / "out").exists()


def test_missing_matplotlib_fails(tmp_path):
    # Shadow matplotlib with a package that refuses to import
    shadow = tmp_path / "shadow" / "matplotlib"
    shadow.mkdir(parents=True)
    (shadow / "__init__.py").write_text("raise ImportError('matplotlib hidden by the test')\n")
    env = dict(os.environ, PYTHONPATH=str(shadow.parent))

    out = tmp_path / "out"
    result = run_script("--out", str(out), env=env)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "matplotlib is required" in result.stderr
    assert not out.exists()
