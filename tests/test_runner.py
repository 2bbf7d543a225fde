# ---------------------------------------------------------------------------------------------
# test_runner.py: tests of benches/somarun.py's side-by-side runner
# ---------------------------------------------------------------------------------------------
"""Tests of benches/somarun.py's side-by-side runner: at most two runs at once, logs in the order
given, and a failed run (non-zero exit or an error line) stops the bench. Uses short Python
commands in place of ngspice."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from somarun import ngspice_failure, run_side_by_side  # noqa: E402

# each job notes when it starts and ends (its own clock), sleeps, and prints its name
JOB = ("import sys, time; open('span', 'w').write(str(time.time())); time.sleep(float(sys.argv[1])); "
       "open('span', 'a').write(' ' + str(time.time())); print('done', sys.argv[2])")


def jobs(tmp_path, sleeps):
    out = []
    for k, s in enumerate(sleeps):
        folder = tmp_path / f"j{k}"
        folder.mkdir()
        out.append(([sys.executable, "-c", JOB, str(s), f"j{k}"], str(folder)))
    return out


def test_two_at_a_time_and_logs_in_order(tmp_path):
    js = jobs(tmp_path, [0.4, 0.1, 0.1, 0.1])
    logs = run_side_by_side(js, parallel=2)
    assert [log.split()[-1] for log in logs] == ["j0", "j1", "j2", "j3"]
    spans = [tuple(map(float, open(os.path.join(f, "span")).read().split())) for _, f in js]
    # at any job's start, at most two jobs are running (its own included)
    for start, _ in spans:
        assert sum(1 for s, e in spans if s <= start < e) <= 2
    # and the short ones did run beside the long first one, not after it
    assert spans[1][0] < spans[0][1]


@pytest.mark.parametrize("code", ["raise SystemExit(3)",
                                  "print('Error: no such vector v(spike)')",
                                  "print('doAnalyses: TRAN:  Timestep too small')"])
def test_a_failed_run_stops_the_bench(tmp_path, code):
    js = jobs(tmp_path, [0.05])
    folder = str(tmp_path / "bad")
    os.mkdir(folder)
    js.insert(0, ([sys.executable, "-c", code], folder))
    with pytest.raises(SystemExit, match="ngspice failed in .*bad"):
        run_side_by_side(js, parallel=2)


def test_failure_reasons():
    assert ngspice_failure("Circuit: soma\nrate = 5000\n", 0) is None
    assert ngspice_failure("ok\n", 1) == "exit 1"
    assert "too small" in ngspice_failure("Warning: timestep too small; time = 1e-6\n", 0)


def test_stderr_never_lands_inside_printed_lines(tmp_path):
    # ngspice writes notes on stderr while echo lines go to stdout: the log keeps both whole
    folder = tmp_path / "j"
    folder.mkdir()
    code = ("import sys\nfor k in range(200):\n    sys.stdout.write(f'vthr_{k} = 0.1\\n'); "
            "sys.stderr.write('Note: Starting dynamic gmin stepping\\n')")
    log, = run_side_by_side([([sys.executable, "-c", code], str(folder))])
    lines = log.splitlines()
    assert sum(ln.startswith("vthr_") for ln in lines) == 200
    assert all(ln == f"vthr_{ln[5:].split()[0]} = 0.1" for ln in lines if ln.startswith("vthr_"))
    assert (folder / "run.log").read_text() == log
