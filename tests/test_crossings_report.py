# ---------------------------------------------------------------------------------------------
# test_crossings_report.py: tests of benches/crossings_report.py
# ---------------------------------------------------------------------------------------------
"""Tests of benches/crossings_report.py (make crossings): rows judged by the crossing's process, a
voided run, a figure that was not printed and a bench that did not run all count as broken."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from crossings_report import report  # noqa: E402

LIMITS = """kind = "models"
kit = "sky130"
[[corner]]
name = "slow"
process = "ss"
vdd = 0.55
temp = 0
res = "high"
cap = "high"
params = {vref = 0.3}
[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 60
"""
CONFIG = """include = "{inc}"
[[spec]]
name = "gm_slow"
figure = "amp.gm_us"
min = 3.5
corners = ["slow"]
[[spec]]
name = "gm_fast"
figure = "amp.gm_us"
max = 10
corners = ["tt", "fast"]
[[spec]]
name = "idd"
figure = "amp.idd_na"
max = 230
corners = ["tt"]
"""
CROSS = """[[corner]]
name = "{n}"
process = "{p}"
vdd = 0.55
temp = {t}
res = "high"
cap = "high"
params = {{vref = 0.3}}
"""


def setup(tmp_path, amp_logs, loop_logs, voided=()):
    sig = tmp_path / "signoff"
    sig.mkdir()
    (sig / "x.limits.toml").write_text(LIMITS)
    (sig / "x.toml").write_text(CONFIG.format(inc=str(sig / "x.limits.toml")))
    (sig / "pending").write_text("x:spec:gm_slow  known\n")
    cr = tmp_path / "crossings.toml"
    cr.write_text(CROSS.format(n="C1", p="ss", t=0) + CROSS.format(n="C2", p="ff", t=70)
                  + CROSS.format(n="C3", p="ss", t=27) + CROSS.format(n="C4", p="ff", t=0))
    out = tmp_path / "out"
    for bench, logs in (("amp", amp_logs), ("loop", loop_logs)):
        if logs is None:
            continue
        lines = []
        for c, text in logs.items():
            d = out / bench / "spec" / bench / c
            d.mkdir(parents=True)
            (d / "run.log").write_text(text)
            lines.append(f"{bench} {c}: " + ("the measure f3 found nothing" if (bench, c) in voided
                                             else "x=1"))
        (out / f"{bench}.log").write_text("\n".join(lines) + "\n")
    return str(out), str(sig / "x.toml"), str(cr)


def test_rows_by_process_and_locked_twin(tmp_path):
    amp = {c: "gm_us = 4.0\nidd_na = 500\n" for c in ("C1", "C2", "C3", "C4")}
    amp["C3"] = "gm_us = 1.5\nidd_na = 50\n"
    loop = {c: "pm_deg = 80\n" for c in ("C1", "C2", "C3", "C4")}
    out, conf, cr = setup(tmp_path, amp, loop)
    lines, broken = report(out, conf, ["amp", "loop"], cr)
    text = "\n".join(lines)
    # gm_slow judged at the ss crossings only, gm_fast at the ff ones; the tt row is not judged
    assert "| gm_us | gm_slow (slow) | >= 3.5 uS" not in text        # no unit given: none printed
    assert "| 4 ok | 4 - | 1.5 **MISS** | 4 - |" in text
    assert "| 4 - | 4 ok | 1.5 - | 4 ok |" in text
    assert "500 tt row" in text
    assert broken == ["amp C3: gm_us = 1.5 misses row gm_slow (>= 3.5 )"]
    # C1 equals the locked slow corner, but nothing missed there: no section for it
    assert "is the locked corner" not in text


def test_void_missing_figure_and_missing_bench_break(tmp_path):
    amp = {"C1": "gm_us = 1.0\nidd_na = 5\n", "C2": "gm_us = \n", "C3": "gm_us = 4\n"}
    loop = {c: "pm_deg = 80\n" for c in ("C1", "C2", "C3", "C4")}
    out, conf, cr = setup(tmp_path, amp, loop, voided={("loop", "C4")})
    lines, broken = report(out, conf, ["amp", "loop", "nobench"], cr)
    text = "\n".join(lines)
    assert "amp C2: gm_us not printed (row gm_fast)" in broken
    assert "amp C4: not run" in broken
    assert any(b.startswith("loop C4: run voided") for b in broken)
    assert "**VOID** (80)" in text                 # what ngspice printed, never taken as a pass
    assert "nobench: not run" in broken
    # C1 is the locked slow corner: gm_slow missed there, listed in pending
    assert "## C1 is the locked corner slow" in text
    assert "signoff/pending lists every one." in text
