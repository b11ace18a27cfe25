"""ngspice runs and result lines."""

import math
from pathlib import Path

import pytest

from odcw import spice
from odcw.spice import SpiceError

# RC low-pass, tau = 1 ns, input ramps 0 -> 1 V from 1 ns to 1.1 ns.
RC_HEAD = """* odcw rc test
.option seed=1
V1 in 0 PWL(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 5n
"""
RC_GOOD = RC_HEAD + """meas tran v2 find v(out) at=2n
meas tran t50 when v(out)=0.5 cross=1
meas tran v4 find v(out) at=4n
echo "ODCW 0 vout $&v2"
echo "ODCW 0 t50 $&t50"
echo "ODCW 1 vout $&v4"
echo "ODCW 1 t50 $&t50"
echo "ODCW END"
.endc
.end
"""


def rc_exact(t: float) -> float:
    """v(out) of the RC after the ramp: 1 - (tau/T)(exp(T/tau) - 1) exp(-(t - t0)/tau)."""
    tau, t0, ramp = 1e-9, 1e-9, 0.1e-9
    return 1 - (tau / ramp) * (math.exp(ramp / tau) - 1) * math.exp(-(t - t0) / tau)


@pytest.mark.spice
def test_rc_two_points(tmp_path):
    res = spice.run(RC_GOOD, tmp_path, expect=["vout", "t50"])
    assert set(res) == {0, 1}
    assert set(res[0]) == {"vout", "t50"} and set(res[1]) == {"vout", "t50"}
    # 10 ps steps: integration error well below 1 mV; %G prints 6 digits.
    assert abs(res[0]["vout"] - rc_exact(2e-9)) < 1e-3
    assert abs(res[1]["vout"] - rc_exact(4e-9)) < 1e-3
    t50 = 1e-9 + 1e-9 * math.log(2 * 10 * (math.exp(0.1) - 1))
    assert abs(res[0]["t50"] - t50) < 1e-12
    assert res[0]["t50"] == res[1]["t50"]
    assert (tmp_path / "deck.sp").read_text() == RC_GOOD
    assert (tmp_path / ".spiceinit").read_text().splitlines() == [
        "set ngbehavior=hsa",
        "set ng_nomodcheck",
        "set num_threads=1",
    ]
    assert "ODCW END" in (tmp_path / "ngspice.out").read_text()


def _fails(deck_text: str, workdir: Path, expect=None) -> SpiceError:
    with pytest.raises(SpiceError) as info:
        spice.run(deck_text, workdir, expect=expect)
    assert str(workdir / "deck.sp") in str(info.value)
    return info.value


@pytest.mark.spice
def test_syntax_error(tmp_path):
    deck = RC_GOOD.replace("C1 out 0 1p", "C1 out 0 1p foo=")
    err = _fails(deck, tmp_path)
    assert "exit status" in err.reason or "error" in err.reason


@pytest.mark.spice
def test_failed_meas(tmp_path):
    deck = RC_HEAD + """meas tran tx when v(out)=5 cross=1
echo "ODCW 0 tx $&tx"
echo "ODCW END"
.endc
.end
"""
    err = _fails(deck, tmp_path)
    assert "ngspice error" in err.reason


@pytest.mark.spice
def test_no_end(tmp_path):
    deck = RC_GOOD.replace('echo "ODCW END"\n', "")
    err = _fails(deck, tmp_path)
    assert "ODCW END" in err.reason


@pytest.mark.spice
@pytest.mark.parametrize(
    "line",
    [
        'echo "ODCW 0 vout volts"',  # value is not a float
        'echo "ODCW 0 vout"',  # value missing
        'echo "ODCW x vout 1"',  # point is not an integer
        'echo "ODCW 0 vout 1 2"',  # extra field
        'echo "ODCW 0 vout ${&v2}"',  # ngspice 45 prints `$&v2` unexpanded
        'echo "ODCW 0 vout $$&v2"',  # `$$` expands to the process id: `ODCW 0 vout 9688&v2`
    ],
)
def test_garbled_line(tmp_path, line):
    deck = RC_HEAD + "meas tran v2 find v(out) at=2n\n" + line + '\necho "ODCW END"\n.endc\n.end\n'
    err = _fails(deck, tmp_path)
    assert "does not parse" in err.reason or "not a float" in err.reason


@pytest.mark.spice
def test_nan_value(tmp_path):
    deck = RC_HEAD + """let big = 1e308*10
let notnum = big - big
echo "ODCW 0 vout $&notnum"
echo "ODCW END"
.endc
.end
"""
    err = _fails(deck, tmp_path)
    assert "nan or inf" in err.reason
    assert "NAN" in (tmp_path / "ngspice.out").read_text()


@pytest.mark.spice
def test_inf_value(tmp_path):
    deck = RC_HEAD + """let big = 1e308*10
echo "ODCW 0 vout $&big"
echo "ODCW END"
.endc
.end
"""
    err = _fails(deck, tmp_path)
    assert "nan or inf" in err.reason


@pytest.mark.spice
def test_expect_missing_name(tmp_path):
    deck = RC_GOOD.replace('echo "ODCW 1 t50 $&t50"\n', "")
    err = _fails(deck, tmp_path, expect=["vout", "t50"])
    assert "point 1 lacks ['t50']" in err.reason


def test_missing_binary(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "NGSPICE", str(tmp_path / "no-such-ngspice"))
    err = _fails(RC_GOOD, tmp_path)
    assert "cannot run" in err.reason


@pytest.mark.parametrize(
    "text, reason",
    [
        ("ODCW 0 a 1.5\nODCW 0 a 2\nODCW END\n", "second value"),
        ("ODCW 0 a 1.5\nODCW END\nODCW 1 a 2\n", "after 'ODCW END'"),
        ("ODCW 0 a 1.5\nODCW END\nODCW END\n", "second 'ODCW END'"),
        ("ODCW 0 a 1.5e-10\nODCW END\n", "not a float"),  # %G never prints a lower-case e
        ("ODCW 0 a -INF\nODCW END\n", "nan or inf"),
        ('"ODCW 0 g 0 1 2"\nODCW END\n', "does not parse"),  # a vector of length 3
        ("Error: &x: no such variable.\nODCW 0 a 1\nODCW END\n", "ngspice error"),
        ("doAnalyses: TRAN:  Timestep too small\nODCW END\n", "ngspice error"),
        ("ODCW 0 a 1\n", "ODCW END"),
    ],
)
def test_parse_output_faults(text, reason):
    with pytest.raises(SpiceError) as info:
        spice.parse_output(text, Path("x/deck.sp"), Path("x/ngspice.out"))
    assert reason in info.value.reason
    assert "x/deck.sp" in str(info.value)


def test_parse_output_forms():
    text = "ODCW 0 a 1.87166E-10\nODCW 0 b 1.8\nODCW 1 a -0.0005\nODCW 1 b 1E+06\nODCW END\n"
    res = spice.parse_output(text, Path("deck.sp"), Path("ngspice.out"), expect=["a", "b"])
    assert res == {0: {"a": 1.87166e-10, "b": 1.8}, 1: {"a": -0.0005, "b": 1e6}}


# --- point failures: "Timestep too small" fails its point only (the caller runs it again) ---

_TIMESTEP_OUT = """ODCW 0 BEGIN
ODCW 0 e0 1.8
ODCW 1 BEGIN
 Reference value :  0.00000e+00doAnalyses: TRAN:  Timestep too small; time = 2.11667e-09, timestep = 1.25e-23: trouble with node "vset_b#branch"
tran simulation(s) aborted
Error: measure  e0  find(AT) : out of interval
Error: &e0: no such variable.
 meas tran e0 find v(q) at=4.133333e-09 failed!
ODCW 1 e0 
ODCW 2 BEGIN
ODCW 2 e0 0.0001
ODCW END
"""


def test_point_failure_marks_only_that_point(tmp_path):
    out = spice.parse_output(_TIMESTEP_OUT, tmp_path / "deck.sp", tmp_path / "ngspice.out", point_failures=True)
    assert out == {0: {"e0": 1.8}, 1: {spice.FAILED: 1.0}, 2: {"e0": 0.0001}}


def test_point_failure_with_a_later_measure(tmp_path):
    # a `when` measure after the aborted tran reads the partial data, the next finds no simulation
    text = _TIMESTEP_OUT.replace("ODCW 1 e0 \n", 'ODCW 1 e0 \nhalf = 1.41e-09\nODCW 1 half 1.41E-09\n'
                                 'Error: incomplete or empty netlist\n'
                                 '       or no ".plot", ".print", or ".fourier" lines in batch mode;\n'
                                 'no simulations run!\nODCW 1 rail 1.45E-09\n')
    out = spice.parse_output(text, tmp_path / "deck.sp", tmp_path / "ngspice.out", point_failures=True)
    assert out[1] == {spice.FAILED: 1.0}
    with pytest.raises(spice.SpiceError):
        spice.parse_output(text.replace("tran simulation(s) aborted", "Error: unknown subckt xdut"),
                           tmp_path / "deck.sp", tmp_path / "ngspice.out", point_failures=True)


def test_point_failure_is_an_error_without_the_flag(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice error"):
        spice.parse_output(_TIMESTEP_OUT, tmp_path / "deck.sp", tmp_path / "ngspice.out")


def test_consequence_lines_without_a_timestep_failure_raise(tmp_path):
    text = "ODCW 0 BEGIN\nError: measure  e0  find(AT) : out of interval\nODCW 0 e0 1.8\nODCW END\n"
    with pytest.raises(spice.SpiceError):
        spice.parse_output(text, tmp_path / "deck.sp", tmp_path / "ngspice.out", point_failures=True)


def test_other_error_inside_a_failed_point_raises(tmp_path):
    text = _TIMESTEP_OUT.replace("tran simulation(s) aborted", "Error: unknown subckt xdut")
    with pytest.raises(spice.SpiceError):
        spice.parse_output(text, tmp_path / "deck.sp", tmp_path / "ngspice.out", point_failures=True)


# --- only ngspice's own error lines count: a deck's title and comments are the deck's text ---

RC_WORDS = RC_GOOD.replace("* odcw rc test", "* odcw Error: fatal deck, out of interval, meas failed") \
    .replace("R1 in out 1k", "* Error: no such vector; doAnalyses: Timestep too small\nR1 in out 1k")


@pytest.mark.spice
def test_error_word_in_title_and_comment_runs_clean(tmp_path):
    res = spice.run(RC_WORDS, tmp_path, expect=["vout", "t50"])
    assert abs(res[0]["vout"] - rc_exact(2e-9)) < 1e-3
    assert "error: fatal deck" in (tmp_path / "ngspice.out").read_text()


@pytest.mark.spice
def test_real_error_still_fails(tmp_path):
    deck = RC_WORDS.replace("meas tran v2 find v(out) at=2n", "meas tran v2 find v(out) at=9n")
    err = _fails(deck, tmp_path)
    assert "ngspice error" in err.reason and "out of interval" in err.reason
    assert "fatal deck" not in err.reason


@pytest.mark.parametrize("line", [
    "Circuit: * odcw error: deck",
    "Reset re-loads circuit * odcw error: deck, timestep too small",
    "xdut.error_net                              1.8",
])
def test_title_echo_is_not_an_error(line):
    out = spice.parse_output(f"{line}\nODCW 0 a 1\nODCW END\n", Path("x/deck.sp"), Path("x/ngspice.out"))
    assert out == {0: {"a": 1.0}}


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a b nosuch",
    "ERROR: (internal) no such node",
    "  Error on line 4 :",
    "Fatal error: out of memory",
    " meas tran vb find v(b) at=9n failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09",
    " Reference value :  0.00000e+00doAnalyses: iteration limit reached",
    "tran simulation(s) aborted",
    "Simulation interrupted due to error!",
])
def test_ngspice_error_lines_fail(line):
    with pytest.raises(SpiceError, match="ngspice error"):
        spice.parse_output(f"{line}\nODCW 0 a 1\nODCW END\n", Path("x/deck.sp"), Path("x/ngspice.out"))


# --- an exit status of 1 after a point stopped on its time step ---

def _fake_ngspice(tmp_path, monkeypatch, text):
    # a stand-in for ngspice that prints recorded output and exits with status 1
    script = tmp_path / "fake-ngspice"
    (tmp_path / "out.txt").write_text(text)
    script.write_text(f"#!/bin/sh\ncat {tmp_path / 'out.txt'}\nexit 1\n")
    script.chmod(0o755)
    monkeypatch.setattr(spice, "NGSPICE", str(script))


def test_exit_one_after_a_stopped_point_is_a_point_to_run_again(tmp_path, monkeypatch):
    text = _TIMESTEP_OUT.replace("ODCW 1 e0 \n", "ODCW 1 e0 \nError: incomplete or empty netlist\nno simulations run!\n")
    _fake_ngspice(tmp_path, monkeypatch, text)
    out, cached = spice.run_cached("* deck\n", tmp_path / "run", point_failures=True)
    assert out[1] == {spice.FAILED: 1.0} and out[0] == {"e0": 1.8} and not cached


def test_exit_one_without_a_stopped_point_fails(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "ODCW 0 BEGIN\nODCW 0 e0 1.8\nno simulations run!\nODCW END\n")
    with pytest.raises(spice.SpiceError, match="exit status 1"):
        spice.run_cached("* deck\n", tmp_path / "run", point_failures=True)
    with pytest.raises(spice.SpiceError, match="exit status 1"):
        spice.run_cached("* deck\n", tmp_path / "again", point_failures=False)
