# Tuning bench and its VC search fragment on ideal sections of known f0 and Q

import math
import re
import sys
import tomllib

import numpy as np
import pytest
from scipy.optimize import brentq

import spice

sys.path.insert(0, str(spice.ROOT / "prototype"))

import kitruns  # noqa: E402
import op_start  # noqa: E402

CASE = spice.ROOT / "tests/cases/ideal_section.spice"
CONFIG = spice.ROOT / "signoff/section4.toml"
FRAGMENT = spice.ROOT / "xschem/tune_search.ctl"
SECTION = spice.ROOT / "build/xschem/section4.spice"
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
FAILABLE = spice.SEARCH_FAILABLE + ("f0_cm079_pct", "f0_cm081_pct")


# Second calculation: the ideal section's transfer functions in closed form

def half(f, r, kc1=1.0):
    """V(Y)/V(IN) of one half: 1/(1 + s(2 R C2 + R C1 (1 - A)) + s^2 R^2 C1 C2), with A the closed buffer."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    loop = A0 / (1 + s * A0 / (2 * np.pi * FU))
    closed = loop / (1 + loop)
    c1 = kc1 * M * C2
    return 1 / (1 + s * (2 * r * C2 + r * c1 * (1 - closed)) + s * s * r * r * c1 * C2)


def at_output(f, r):
    """V(OUT)/V(IN) of one half, the buffer's closed response after Y."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    loop = A0 / (1 + s * A0 / (2 * np.pi * FU))
    return half(f, r) * loop / (1 + loop)


def difference(f, r, kp=1.0, kn=1.0):
    """(V(YP) - V(YN))/(V(INP) - V(INN)) with the inputs at +1/2 and -1/2."""
    return (half(f, r, kp) + half(f, r, kn)) / 2


def f90(response):
    """The -90 degree point of a response, near the target."""
    return brentq(lambda f: np.angle(response(f)) + np.pi / 2, F0 / 1.5, F0 * 1.5, xtol=1e-6)


def q_at(response):
    """Gain at the -90 degree point over the gain at 1 kHz."""
    return abs(response(f90(response))) / abs(response(1e3))


def r_tuned(response):
    """The common resistance that puts a response's -90 degree point on the target."""
    r_ideal = 1 / (2 * np.pi * F0 * C2 * math.sqrt(M))
    return brentq(lambda r: f90(lambda f: response(f, r)) - F0, 0.7 * r_ideal, 1.3 * r_ideal, xtol=1e-9)


def pole(r):
    """Natural frequency and Q of the complex pole pair of one half: the roots of its denominator, times the
    buffer's, which is (1 + s/wu)(1 + 2 s R C2 + s^2 R^2 C1 C2) + s^2 R C1/wu for a0 far above 1."""
    wu = 2 * np.pi * FU
    c1 = M * C2
    roots = np.roots(np.polyadd(np.polymul([1 / wu, 1], [r * r * c1 * C2, 2 * r * C2, 1]), [0, r * c1 / wu, 0, 0]))
    root = next(root for root in roots if root.imag > 0)
    return abs(root) / (2 * np.pi), abs(root) / (-2 * root.real)


def gk_for(r, vc, vt=VT):
    """The conductance per volt that gives r at vc."""
    return 1 / (r * (vc - vt))


# Decks

def deck(tmp_path, temp=0, **values):
    """The tune bench on the ideal section with the given parameters, as signoff would run it at temp."""
    return spice.ideal_deck("tune_tb", CASE.read_text(), tmp_path, temp, **values)


def run(tmp_path, text):
    """Run a deck and return its exit code, output, figures and the (VC, error in %) of each search step."""
    code, output, figures = spice.run(text, tmp_path)
    steps = list(zip((float(value) for value in re.findall(r"(?m)^tune_step_vc = (\S+)", output)),
                     (float(value) for value in re.findall(r"(?m)^tune_step_pct = (\S+)", output))))
    print("\n".join(line for line in output.splitlines() if re.match(r"\w+ = ", line)))
    return code, output, figures, steps


def assert_clean(code, output):
    """No error, and nothing that signoff reads as a void run."""
    assert code == 0, output[-2000:]
    assert not re.search(r"(?im)^\s*(error|warning from checkvalid)|no such vector", output), output[-3000:]


def failed(output):
    return set(re.findall(r"(?m)^(\w+) = failed\s*$", output))


# Reading at Y (design review R5)

def test_one_pole_buffer_reads_the_pole(tmp_path):
    """R and C2 with C1 = m C2 for the target Q before any correction, and one-pole 50 MHz buffers. The resistors
    at the sizing's typical VC put the -90 degree point of the output on the target, as a search tuned at the output
    would, and there the pole pair lies 0.94 % high (R5). The bench, reading at Y, reports it at its first step,
    then tunes the pole and reads Q = 1.2625 (R5) within 0.1 %.

    The figures come from the closed-form transfer functions (half, output and pole above), solved numerically:
    the pole pair is the complex root of the third-order denominator. They hold R5's pole within 0.01 % and its Q
    within 0.1 %, and the bench holds them within 0.02 % of f0 and 0.05 % of Q. The -90 degree point at Y lies
    0.06 % above the pole pair, the third-order system's own offset, inside R5's 0.1 %."""
    vc = START["vc_typ_cold"]
    r_out = r_tuned(lambda f, r: at_output(f, r))
    pole_f, pole_q = pole(r_out)
    start = 100 * (f90(lambda f: half(f, r_out)) / F0 - 1)
    r_y = r_tuned(lambda f, r: half(f, r))
    q_y = q_at(lambda f: half(f, r_y))
    print(f"tuned at OUT: pole {100 * (pole_f / F0 - 1):+.4f} %, Q of the pair {pole_q:.5f}, Y reads {start:+.4f} %; "
          f"tuned at Y: Q {q_y:.5f}")
    assert 100 * (pole_f / F0 - 1) == pytest.approx(0.94, abs=0.01)
    assert q_y == pytest.approx(1.2625, rel=1e-3)

    code, output, figures, steps = run(tmp_path, deck(tmp_path, m=M, c2=C2, gk=gk_for(r_out, vc), vt=VT, fu=FU))
    assert_clean(code, output)
    assert steps[0][0] == pytest.approx(vc)
    assert figures["f0_start_pct"] == pytest.approx(start, abs=0.02)
    assert figures["f0_start_pct"] == pytest.approx(0.94, abs=0.1)
    assert figures["f0_error_pct"] < 0.01
    assert figures["vc"] == pytest.approx(VT + (vc - VT) * r_out / r_y, abs=2e-4)
    q = Q0 * (1 + figures["q_error_pct"] / 100)
    assert q == pytest.approx(q_y, rel=5e-4)
    assert q == pytest.approx(1.2625, rel=1e-3)
    assert len(steps) <= 4 and failed(output) == set()


@pytest.mark.parametrize("temp, scale, first, second", [(0, 0.97, "vc_typ_cold", "vc_fast_cold"),
                                                         (85, 1.03, "vc_typ_hot", "vc_slow_hot")])
def test_start_by_temperature_and_sign(tmp_path, temp, scale, first, second):
    """The sizing's typical VC for the deck's temperature, then its fast VC when f0 reads high or its slow VC when
    f0 reads low. An ideal buffer and a resistance 3 % off the ideal set the sign."""
    r = scale / (2 * np.pi * F0 * C2 * math.sqrt(M))
    code, output, figures, steps = run(tmp_path, deck(tmp_path, temp, m=M, gk=gk_for(r, START[first]), fu=1e12))
    assert_clean(code, output)
    assert [vc for vc, _ in steps[:2]] == [pytest.approx(START[first]), pytest.approx(START[second])]
    assert figures["f0_error_pct"] < 0.01 and figures["q_error_pct"] < 0.02


# A search that can't bracket its target (design review R9) and the 3.3 V limit

@pytest.mark.parametrize("side", ["below", "above"])
def test_crossing_outside_the_sweep_fails(tmp_path, side):
    """f0 below the sweep at every VC up to 3.3 V, or above it at every VC: no -90 degree point, so the search
    reports f0_error_pct and q_error_pct as failed and never a pass, and never goes above 3.3 V."""
    r = 1 / (2 * np.pi * F0 * C2 * math.sqrt(M))
    values = dict(gk=gk_for(3 * r, 3.3)) if side == "below" else dict(rfix=r / 2)
    code, output, figures, steps = run(tmp_path, deck(tmp_path, m=M, fu=1e12, **values))
    assert_clean(code, output)
    assert {"f0_error_pct", "q_error_pct", "f0_err_d_pct", "q_err_d_pct"} <= failed(output)
    assert "f0_error_pct" not in figures and "q_error_pct" not in figures
    assert failed(output) <= set(FAILABLE)
    assert 1 <= len(steps) <= 4 and all(vc <= 3.3 for vc, _ in steps) and figures["vc"] <= 3.3
    if side == "below":
        assert steps[-1][0] == pytest.approx(3.3)


@pytest.mark.parametrize("inside", [1.0002, 1.003])
def test_crossing_in_the_first_interval_fails(tmp_path, inside):
    """f0 just inside the sweep's low end at every VC, where ngspice's meas finds no crossing: the search reports
    a failure, and never the 0 that a failed measure leaves behind (f0 read as -100 %)."""
    r = 1 / (2 * np.pi * F0 * C2 * math.sqrt(M))
    code, output, figures, steps = run(tmp_path, deck(tmp_path, m=M, fu=1e12, rfix=r * 1.4 / inside))
    assert_clean(code, output)
    assert {"f0_error_pct", "q_error_pct", "f0_err_p_pct", "f0_err_d_pct"} <= failed(output)
    assert "f0_error_pct" not in figures and "f0_err_p_pct" not in figures


@pytest.mark.parametrize("root, at_limit", [(3.29, False), (3.31, True)])
def test_vc_limit_just_inside_and_past(tmp_path, root, at_limit):
    """The target just inside 3.3 V is met there. Just past it, the search stops at 3.3 V and reports the error
    there, which a conductance proportional to VC gives by hand with an ideal buffer: f0 low by (root - 3.3)/root.
    The hot corner starts nearest the limit."""
    r = 1 / (2 * np.pi * F0 * C2 * math.sqrt(M))
    code, output, figures, steps = run(tmp_path, deck(tmp_path, 85, m=M, fu=1e12, vt=0, gk=gk_for(r, root, 0)))
    assert_clean(code, output)
    assert all(vc <= 3.3 for vc, _ in steps)
    if at_limit:
        assert figures["vc"] == pytest.approx(3.3)
        assert figures["f0_err_d_pct"] == pytest.approx(-100 * (root - 3.3) / root, rel=0.01)
        assert figures["f0_error_pct"] == pytest.approx(-figures["f0_err_d_pct"])
    else:
        assert figures["vc"] == pytest.approx(root, abs=3.3e-4)
        assert figures["f0_error_pct"] < 0.01



def test_far_start_is_found(tmp_path):
    """Strings that need 3.08 V, as the L-doubled ones do at typ_cold, put f0 at the typical start below the sweep. The
    coarse wide reading gives the secant its steps, and the search meets the target at 3.08 V, where the
    conductance per volt puts it, within four steps."""
    r = 1 / (2 * np.pi * F0 * C2 * math.sqrt(M))
    code, output, figures, steps = run(tmp_path, deck(tmp_path, m=M, fu=1e12, gk=gk_for(r, 3.08)))
    assert_clean(code, output)
    print(f"steps {steps}")
    assert steps[0][1] < 100 * (1 / 1.4 - 1) and len(steps) <= 4
    assert figures["vc"] == pytest.approx(3.08, abs=3.3e-3)
    assert figures["f0_error_pct"] < 0.1

# The worst of the halves and the difference

@pytest.mark.parametrize("kp, kn, f0_worst, q_worst", [(1.06, 0.98, "n", "p"), (0.98, 1.06, "p", "n")])
def test_worst_of_unequal_halves(tmp_path, kp, kn, f0_worst, q_worst):
    """C1 of one half 6 % high and of the other 2 % low, in both orders. The search tunes the difference, whose
    f0 and Q lie between the halves'. Each figure is the second calculation's at the bench's VC, and the worst is
    the half that the second calculation names: the one with less C1 for f0, whose pole sits higher, and the one
    with more C1 for Q."""
    r = r_tuned(lambda f, r: difference(f, r, kp, kn))
    gk = gk_for(r, 2.4)
    code, output, figures, steps = run(tmp_path, deck(tmp_path, m=M, kp=kp, kn=kn, gk=gk, fu=FU))
    assert_clean(code, output)
    r = 1 / (gk * (figures["vc"] - VT))
    responses = {"p": lambda f: half(f, r, kp), "n": lambda f: half(f, r, kn), "d": lambda f: difference(f, r, kp, kn)}
    for name, response in responses.items():
        assert figures[f"f0_err_{name}_pct"] == pytest.approx(100 * (f90(response) / F0 - 1), abs=0.002)
        assert figures[f"q_err_{name}_pct"] == pytest.approx(100 * (q_at(response) / Q0 - 1), abs=0.02)
    for figure, worst in (("f0", f0_worst), ("q", q_worst)):
        signed = {name: figures[f"{figure}_err_{name}_pct"] for name in "pnd"}
        other = "n" if worst == "p" else "p"
        assert figures[f"{figure}_error_pct"] == pytest.approx(abs(signed[worst]))
        assert figures[f"{figure}_error_pct"] == pytest.approx(max(map(abs, signed.values())))
        assert abs(signed[worst]) > abs(signed[other]) + 0.1 and abs(signed[worst]) > abs(signed["d"]) + 0.1


# Missing or garbled inputs

@pytest.mark.parametrize("damage", ["target_missing", "target_garbled", "start_missing", "y_missing"])
def test_missing_or_garbled_input_fails(tmp_path, damage):
    """A missing or garbled target or start VC, or a section without the net Y, gives no f0_error_pct and an
    error that voids the run."""
    text = deck(tmp_path, m=M, gk=gk_for(1 / (2 * np.pi * F0 * C2 * math.sqrt(M)), 2.4), fu=FU)
    if damage == "target_missing":
        text = text.replace(str(spice.ROOT / "prototype/section4.spice"), str(tmp_path / "absent.spice"))
    elif damage == "target_garbled":
        garbled = tmp_path / "target.spice"
        garbled.write_text((spice.ROOT / "prototype/section4.spice").read_text().replace("1260706.3", "12607O6.3"))
        text = text.replace(str(spice.ROOT / "prototype/section4.spice"), str(garbled))
    elif damage == "start_missing":
        short = tmp_path / "start.spice"
        short.write_text(re.sub(r"vc_typ_cold=\S+ ", "", (spice.ROOT / "prototype/tune_start.spice").read_text()))
        text = text.replace(str(spice.ROOT / "prototype/tune_start.spice"), str(short))
    else:
        case = (tmp_path / "ideal.spice").read_text()
        (tmp_path / "ideal.spice").write_text(re.sub(r"\bYP\b", "ZP", case))
    code, output, figures = spice.run(text, tmp_path)
    print(output[-1500:])
    assert re.search(r"(?im)^\s*error|no such vector|undefined|could not|cannot", output)
    assert "f0_error_pct" not in figures and "q_error_pct" not in figures


# The node sets against the section's nets

def nets(text, name, prefix=""):
    """The nets of a subckt and of the subckts that it holds, as ngspice names them from the top, less its ports."""
    body = re.search(rf"(?ims)^\.subckt {name} (.*?)$(.*?)^\.ends", text)
    assert body, name
    ports = [port.lower() for port in body[1].split()]
    found = []
    for line in body[2].splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = words[-1] if "=" not in words[-1] else next(word for word in reversed(words) if "=" not in word)
        nodes = [word.lower() for word in words[1:words.index(model)]]
        found += [f"{prefix}{node}" for node in nodes if node not in ports and node != "0"]
        if re.search(rf"(?im)^\.subckt {model} ", text):
            found += nets(text, model, f"{prefix}{words[0].lower()}.")
    return list(dict.fromkeys(found))


def test_node_sets_cover_the_section():
    """Every inner net of the section's schematic, and the port nets that the bench names, has a node set in the
    committed include, in the generator's order. Without one of them an operating point can fall back to gmin
    stepping, and a net that the section lacks voids the run."""
    text = re.sub(r"\n\+", " ", (spice.ROOT / "prototype/op_start.spice").read_text())
    cards = re.findall(r"v\(([\w.]+)\)=\{op_ns(\d+)\}", text)
    values = dict(re.findall(r"\bop_ns(\d+)=([-+0-9.]+)", text))
    print(f"{len(cards)} node sets")
    assert [node for node, _ in cards] == op_start.NETS
    assert [int(index) for _, index in cards] == list(range(1, len(cards) + 1))
    assert sorted(map(int, values)) == list(range(1, len(cards) + 1))
    inner = [f"xdut.{net}" for net in nets(SECTION.read_text(), "section4")]
    assert sorted(op_start.NETS) == sorted(["outp", "outn", "ibias_p", "ibias_n"] + inner)
    assert all(0 <= float(value) <= 3.3 for value in values.values())


def test_bench_names_what_may_fail():
    """The bench's may_fail lists every figure that the fragment or the deck prints as failed, and nothing else."""
    bench = next(entry for entry in tomllib.loads(CONFIG.read_text())["bench"] if entry["name"] == "tune")
    assert bench["deck"] == "build/xschem/tune_tb.spice"
    printed = re.findall(r"(?m)^\s*echo \"?(\S+) = failed", FRAGMENT.read_text() + spice.bench("tune_tb"))
    names = {name.replace("{$tune_half}", half).replace("{$cm}", cm) for name in printed for half in "pnd"
             for cm in ("079", "081")}
    print(sorted(names))
    assert sorted(bench["may_fail"]) == sorted(names) == sorted(FAILABLE)


# The section's schematic on the kit models

def test_schematic_at_typ_cold(tmp_path):
    """The bench on the section's schematic at typ_cold: the node sets spare every operating point gmin stepping,
    the search meets the target within its four steps near the sizing's VC, and 10 mV of input common mode moves
    f0 by 1 to 3 % against the sign of the change, as the strings' body effect does (architecture: 1.2 to 2.4 %
    per 10 mV on the extracted strings)."""
    text = spice.bench("tune_tb").replace(".lib cornerMOShv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n",
                                          kitruns.corner_models(CORNERS["typ_cold"]) + ".param vdd=3.3\n", 1)
    code, output, figures, steps = run(tmp_path, text)
    assert_clean(code, output)
    assert output.count("Starting dynamic gmin stepping") == 0
    assert len(steps) <= 4 and figures["f0_error_pct"] < 0.01
    assert figures["vc"] == pytest.approx(START["vc_typ_cold"], abs=0.05)
    assert 1 < figures["f0_cm079_pct"] < 3 and -3 < figures["f0_cm081_pct"] < -1
