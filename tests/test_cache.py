"""Result cache."""

import json
import subprocess

import pytest

from odcw import spice
from odcw.cache import Cache, CacheError

VERSION = "** ngspice-45 : Circuit level simulation program"

RC_DECK = """* odcw cache rc
.option seed=1
.include "parts/rc.inc"
V1 in 0 PWL(0 0 1n 0 1.1n 1)
X1 in out rc
.control
tran 10p 5n
meas tran v2 find v(out) at=2n
echo "ODCW 0 vout $&v2"
echo "ODCW END"
.endc
.end
"""


def _tree(root):
    """deck folder with parts/rc.inc -> (relative) sub/values.inc: two levels of includes."""
    (root / "parts" / "sub").mkdir(parents=True)
    (root / "parts" / "rc.inc").write_text(
        "* rc subckt\n.INC 'sub/values.inc'\n.subckt rc a b\nR1 a b {rval}\nC1 b 0 1p\n.ends rc\n"
    )
    (root / "parts" / "sub" / "values.inc").write_text(".param rval=1k\n")


def test_key_same_text_same_files(tmp_path):
    _tree(tmp_path)
    k1 = Cache(tmp_path / "c1", VERSION).key(RC_DECK, tmp_path)
    k2 = Cache(tmp_path / "c2", VERSION).key(RC_DECK, tmp_path)
    assert k1 == k2
    assert len(k1) == 64


def test_key_changes_with_deck_text(tmp_path):
    _tree(tmp_path)
    c = Cache(tmp_path / "c", VERSION)
    assert c.key(RC_DECK, tmp_path) != c.key(RC_DECK.replace("5n", "6n"), tmp_path)


def test_key_changes_two_levels_deep(tmp_path):
    _tree(tmp_path)
    c = Cache(tmp_path / "c", VERSION)
    before = c.key(RC_DECK, tmp_path)
    (tmp_path / "parts" / "sub" / "values.inc").write_text(".param rval=2k\n")
    after = c.key(RC_DECK, tmp_path)
    assert before != after


def test_key_missing_include(tmp_path):
    _tree(tmp_path)
    (tmp_path / "parts" / "sub" / "values.inc").unlink()
    with pytest.raises(CacheError, match="values.inc"):
        Cache(tmp_path / "c", VERSION).key(RC_DECK, tmp_path)


def test_key_lib_section(tmp_path):
    """`.lib <file> <section>` follows the section's includes only; keywords in any case."""
    (tmp_path / "m").mkdir()
    (tmp_path / "m" / "a.spice").write_text("* a\n")
    (tmp_path / "m" / "b.spice").write_text("* b\n")
    (tmp_path / "m" / "my.lib").write_text(
        ".LIB aa\n.include a.spice\n.ENDL aa\n.lib bb\n.include \"b.spice\"\n.endl bb\n"
    )
    deck = '* lib\n.Lib "m/my.lib" aa\n.end\n'
    c = Cache(tmp_path / "c", VERSION)
    k0 = c.key(deck, tmp_path)
    (tmp_path / "m" / "b.spice").write_text("* b changed\n")
    assert c.key(deck, tmp_path) == k0  # section bb is not read
    (tmp_path / "m" / "a.spice").write_text("* a changed\n")
    assert c.key(deck, tmp_path) != k0
    with pytest.raises(CacheError, match="no section"):
        c.key('* lib\n.lib m/my.lib cc\n.end\n', tmp_path)


def test_put_get_roundtrip(tmp_path):
    c = Cache(tmp_path / "c", VERSION)
    assert c.get("0" * 64) is None
    result = {0: {"tdq": 1.87166e-10, "qend": 1.8}, 3: {"tdq": 2.5e-10, "qend": 0.0}}
    c.put("ab" * 32, result)
    assert c.get("ab" * 32) == result
    assert json.loads((tmp_path / "c" / f"{'ab' * 32}.json").read_text())["3"]["tdq"] == 2.5e-10
    assert [p.name for p in (tmp_path / "c").iterdir()] == [f"{'ab' * 32}.json"]  # no temp file left


@pytest.mark.spice
def test_run_hit_skips_ngspice(tmp_path, monkeypatch):
    _tree(tmp_path)
    c = Cache(tmp_path / "cache", VERSION)
    first = spice.run(RC_DECK, tmp_path, expect=["vout"], cache=c)
    assert abs(first[0]["vout"] - 0.613) < 1e-3
    assert len(list((tmp_path / "cache").glob("*.json"))) == 1

    calls = []

    def no_run(*args, **kwargs):
        calls.append(args)
        raise AssertionError("ngspice was run on a cache hit")

    monkeypatch.setattr(subprocess, "run", no_run)
    (tmp_path / "ngspice.out").unlink()
    second = spice.run(RC_DECK, tmp_path, expect=["vout"], cache=c)
    assert second == first
    assert calls == []
    assert not (tmp_path / "ngspice.out").exists()

    # A change two include levels down is a miss: ngspice is called.
    (tmp_path / "parts" / "sub" / "values.inc").write_text(".param rval=2k\n")
    with pytest.raises(AssertionError, match="ngspice was run"):
        spice.run(RC_DECK, tmp_path, expect=["vout"], cache=c)
    assert len(calls) == 1


@pytest.mark.spice
def test_failed_run_not_cached(tmp_path):
    _tree(tmp_path)
    c = Cache(tmp_path / "cache", VERSION)
    with pytest.raises(spice.SpiceError):
        spice.run(RC_DECK.replace('echo "ODCW END"\n', ""), tmp_path, cache=c)
    assert not (tmp_path / "cache").exists() or not list((tmp_path / "cache").iterdir())


def test_run_missing_include_is_spice_error(tmp_path):
    _tree(tmp_path)
    (tmp_path / "parts" / "rc.inc").unlink()
    with pytest.raises(spice.SpiceError, match="rc.inc"):
        spice.run(RC_DECK, tmp_path, cache=Cache(tmp_path / "cache", VERSION))


# --- the simulator's version enters the key ---

def test_key_changes_with_simulator_version(tmp_path):
    _tree(tmp_path)
    keys = {v: Cache(tmp_path / "c", simulator=v).key(RC_DECK, tmp_path) for v in ("** ngspice-45 : a", "** ngspice-46 : a")}
    assert len(set(keys.values())) == 2


def test_version_is_the_ngspice_line():
    assert spice.version().startswith("** ngspice-")


def test_version_of_a_missing_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "NGSPICE", str(tmp_path / "no-such-ngspice"))
    with pytest.raises(spice.SpiceError, match="no-such-ngspice"):
        spice.version()


@pytest.mark.spice
def test_warm_rerun_under_one_version_all_hits(tmp_path):
    _tree(tmp_path)
    one = Cache(tmp_path / "cache", simulator="** ngspice-45 : a")
    first, hit = spice.run_cached(RC_DECK, tmp_path, expect=["vout"], cache=one)
    assert not hit
    again = [spice.run_cached(RC_DECK, tmp_path, expect=["vout"], cache=one) for _ in range(2)]
    assert again == [(first, True), (first, True)]
    other = Cache(tmp_path / "cache", simulator="** ngspice-46 : a")
    assert spice.run_cached(RC_DECK, tmp_path, expect=["vout"], cache=other)[1] is False
    assert len(list((tmp_path / "cache").glob("*.json"))) == 2
