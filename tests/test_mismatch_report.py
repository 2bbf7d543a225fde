# ---------------------------------------------------------------------------------------------
# test_mismatch_report.py: tests of benches/mismatch_report.py
# ---------------------------------------------------------------------------------------------
"""Tests of benches/mismatch_report.py (make mismatch): each sample's figures, the spread, and every
failure (a garbled or missing figure, a missing sample, signoff's exit status) in the report."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from mismatch_report import report, spread  # noqa: E402

GOOD = "trace: code 19 -> 4.8300 kHz/nA, code 17 -> 4.9990 kHz/nA\ncode = {c}\ncodes_measured = 2\n" \
       "gain_untrimmed_khz_per_na = 4.83\ngain_khz_per_na = {g}\ncmp_offset_mv = 0.5\n"


def sim_folder(tmp_path, logs):
    out = tmp_path / "mc"
    for k, text in logs.items():
        folder = out / "spec" / "trim" / f"tt_mim_1.0_temp_27_vdd_0.6_sample_{k}"
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)
    folder = out / "spec" / "trim" / "tt_mim_1.0_temp_27_vdd_0.6"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(GOOD.format(c=17, g=4.9956))
    log = tmp_path / "sim.log"
    log.write_text("trim tt mismatch: gain_khz_per_na=4.97..5.03\n"
                   "row gain_mismatch, met on the schematic: 4.97 kHz/nA at tt\n"
                   "row trim_mim, met on the schematic: 4.9956 kHz/nA at tt mim=1.0\n")
    return str(out), str(log)


def test_spread_known_answer():
    n, lo, hi, mean, sigma, m3, p3 = spread([4.9, 5.0, 5.1])
    assert (n, lo, hi) == (3, 4.9, 5.1)
    assert mean == pytest.approx(5.0) and sigma == pytest.approx(0.1)      # n - 1: not 0.0816
    assert (m3, p3) == (pytest.approx(4.7), pytest.approx(5.3))


def test_report_lists_samples_and_spread(tmp_path):
    out, log = sim_folder(tmp_path, {1: GOOD.format(c=17, g=4.97), 2: GOOD.format(c=18, g=5.03)})
    lines, failed = report(out, log, 0, 2, "signoff sim ...", started="abc123", changed=[])
    text = "\n".join(lines)
    assert not failed
    assert "| 1 | 17 | 4.83 | 4.97 | 2 |" in text and "| 2 | 18 | 4.83 | 5.03 | 2 |" in text
    assert "2 of 2 samples: 4.97 .. 5.03 kHz/nA, mean 5" in text
    assert "row gain_mismatch, met" in text                                  # signoff's line, quoted
    assert "row trim_mim" not in text                     # at mim=1 it would judge the nominal run
    assert "| nominal (no mismatch) | 17 | 4.83 | 4.9956 | 2 |" in text


def test_report_names_every_failure(tmp_path):
    out, log = sim_folder(tmp_path, {1: GOOD.format(c=17, g=4.97),
                                     2: "trim search failed: gain at code 19 failed\n",
                                     3: GOOD.format(c=17, g="nan"),
                                     4: None})
    lines, failed = report(out, log, 1, 5, "signoff sim ...", started="abc123", changed=[])
    text = "\n".join(lines)
    assert failed
    assert "sample 2: log lacks figure(s) code" in text and "trim search failed" in text
    assert "sample 3: figure 'gain_khz_per_na'" in text
    assert "sample 4: no command.log" in text
    assert "sample 5: no run folder" in text
    assert "exited with status 1" in text
    assert "1 of 5 samples" in text


def test_nothing_measured_is_a_failure(tmp_path):
    out, log = sim_folder(tmp_path, {})
    lines, failed = report(out, str(tmp_path / "no.log"), 0, 2, "signoff sim ...", started="abc123", changed=[])
    assert failed and "No sample gave a trimmed gain." in lines


def test_a_run_whose_inputs_changed_fails(tmp_path):
    out, log = sim_folder(tmp_path, {1: GOOD.format(c=17, g=4.97), 2: GOOD.format(c=18, g=5.03)})
    same, failed_same = report(out, log, 0, 2, "cmd", started="abc123", changed=[])
    assert not failed_same
    assert "started on commit abc123" in same[2]
    moved, failed_moved = report(out, log, 0, 2, "cmd", started="abc123", changed=["cells/soma.spice"])
    assert failed_moved
    assert any("cells/soma.spice differ from commit abc123" in ln for ln in moved)
