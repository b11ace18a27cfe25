"""Waveforms of the criterion tests."""
from pathlib import Path

VDD = 1.8
T_CLK = 1.0e-9
D_REF = 200e-12
HEADER = "# written by tests/cases/make_waveforms.py; time (s), v(q) (V); vdd 1.8 V, CLK edge at 1 ns, d_ref 200 ps\n"


def ramp_q(t50: float, slew: float) -> list[tuple[float, float]]:
    """Q rising as a ramp whose 50% crossing is t50 and whose 0-100% time is slew/0.6."""
    r = slew / 0.6
    return [(0.0, 0.0), (t50 - r / 2, 0.0), (t50 + r / 2, VDD), (3e-9, VDD)]


def waveforms() -> dict[str, tuple[str, list[tuple[float, float]]]]:
    out = {}

    # recovery and setup: Q crosses 50% at the edge + 1.099 and 1.101 d_ref
    for share in (0.099, 0.101):
        out[f"waveform_pushout_{round(share * 1000)}.txt"] = (
            f"Q rises, crossing 50% at the edge + {1 + share:.3f} d_ref", ramp_q(T_CLK + (1 + share) * D_REF, 60e-12))

    # removal: Q stands high and dips by a share of the swing
    for share in (0.099, 0.101):
        dip = VDD * (1 - share)
        out[f"waveform_glitch_{round(share * 1000)}.txt"] = (
            f"Q stands high and dips by {share:.3f} of the swing",
            [(0.0, VDD), (1.2e-9, VDD), (1.3e-9, dip), (1.4e-9, VDD), (3e-9, VDD)])

    # hold: a write that stays, and one that glitches back after reaching its rail
    out["waveform_hold_write.txt"] = ("Q written high by the edge, then steady", ramp_q(T_CLK + D_REF, 60e-12))
    out["waveform_hold_back.txt"] = (
        "Q written high by the edge, then glitching back to half the swing",
        [(0.0, 0.0), (1.15e-9, 0.0), (1.25e-9, VDD), (1.6e-9, VDD), (1.7e-9, 0.9), (1.8e-9, VDD), (3e-9, VDD)])

    # latch: D rises at 1.5 ns while the enable is open, and Q follows
    out["waveform_latch_follow.txt"] = ("a latch: D rises at 1.5 ns while open, Q follows", ramp_q(1.65e-9, 60e-12))
    return out


def text(note: str, rows: list[tuple[float, float]]) -> str:
    return f"# {note}\n" + HEADER + "".join(f"{t:.6e} {v:.6f}\n" for t, v in rows)


if __name__ == "__main__":
    # write every waveform beside this file
    for name, (note, rows) in waveforms().items():
        (Path(__file__).parent / name).write_text(text(note, rows))
        print(name)
