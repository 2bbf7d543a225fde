# ---------------------------------------------------------------------------------------------
# test_shared_trim.py: tests of benches/somarun.py's shared trim
# ---------------------------------------------------------------------------------------------
"""Tests of benches/somarun.py's shared trim: the key follows what the trim's result depends on
(netlist, MIM factor, seed) and not the lines it overrides (.temp, .param vdd, the title line);
waiters on one key get the one computed result; a result file that is garbled, incomplete or for
another key stops the bench. A fake compute stands in for the simulation (no ngspice)."""
import json
import multiprocessing
import os
import shutil
import sys
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from somarun import header_for_trim, shared_trim, trim_inputs, trim_key, trim_store  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
RESULT = (14, 4.9916, 5.3121, [(19, 5.3121), (14, 4.9916)])


def text(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


HEADER, NETLIST = text("trim_header_slow.spice"), text("trim_netlist.spice")


def key(header=HEADER, netlist=NETLIST, mim=1.0, vref=0.3, code=19):
    return trim_key(trim_inputs(header, netlist, mim, vref, code))


def test_key_ignores_temp_vdd_and_title_lines():
    base = key()
    assert ".temp 0\n" in HEADER and ".param vdd=0.55\n" in HEADER
    assert key(HEADER.replace(".temp 0\n", ".temp 70\n")) == base
    assert key(HEADER.replace(".param vdd=0.55\n", ".param vdd=0.6\n")) == base
    assert key(HEADER.replace("* slow\n", "* slow temp=27 vdd=0.6\n", 1)) == base
    assert key(netlist=NETLIST.replace("bench tempco", "bench trim", 1)) == base
    assert ".temp" not in header_for_trim(HEADER) and "vdd" not in header_for_trim(HEADER)


def test_key_follows_netlist_mim_seed_and_settings():
    base = key()
    assert key(netlist=NETLIST.replace("w=80 l=0.35", "w=80 l=0.5")) != base
    assert key(mim=0.85) != base
    assert key(HEADER + ".param mim=0.85\n", mim=0.85) != key(mim=0.85)
    assert key(HEADER.replace(".option seed=1", ".option seed=2")) != base
    assert key(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")) != base
    assert key(HEADER.replace("parameters_fet_ss", "parameters_fet_tt")) != base
    assert key(code=18) != base
    assert key(vref=0.31) != base


def test_store_is_two_levels_above_the_bench_folder(tmp_path):
    assert trim_store(str(tmp_path / "spec" / "tempco" / "tt")) == str(tmp_path / "spec" / ".trim")


def fake_compute(count):
    with open(count, "a") as f:
        f.write(f"{os.getpid()}\n")
    time.sleep(0.5)
    return RESULT


def waiter(store, count, out, name):
    got = shared_trim(store, "KEY", 19, lambda: fake_compute(count), f"build/{name}")
    with open(out, "w") as f:
        json.dump(got, f)


def test_waiters_get_the_one_computed_result(tmp_path):
    store, count = str(tmp_path / ".trim"), str(tmp_path / "count")
    ctx = multiprocessing.get_context("fork")
    procs = [ctx.Process(target=waiter, args=(store, count, str(tmp_path / f"out{k}"), f"b{k}"))
             for k in range(3)]
    for p in procs:
        p.start()
    for p in procs:
        p.join(30)
        assert p.exitcode == 0
    with open(count) as f:
        assert len(f.read().split()) == 1
    got = [json.load(open(tmp_path / f"out{k}")) for k in range(3)]
    computed = [g for g in got if not g[5]]
    assert len(computed) == 1
    folder = computed[0][4]
    for g in got:
        assert (g[0], g[1], g[2], [tuple(p) for p in g[3]]) == RESULT
        assert g[4] == folder
    # and a later bench reads the same result without computing
    again = shared_trim(store, "KEY", 19, lambda: pytest.fail("computed again"), "build/later")
    assert again[:4] == RESULT and again[4] == folder and again[5]


@pytest.mark.parametrize("case", ["trim_garbled.json", "trim_incomplete.json", "trim_other_key.json"])
def test_a_bad_result_file_fails(tmp_path, case):
    store = tmp_path / ".trim"
    store.mkdir()
    shutil.copy(os.path.join(CASES, case), store / "KEY.json")
    with pytest.raises(SystemExit, match="KEY"):
        shared_trim(str(store), "KEY", 19, lambda: pytest.fail("recomputed"), "build/x")


def test_a_failed_compute_leaves_no_result(tmp_path):
    store = str(tmp_path / ".trim")

    def broken():
        raise SystemExit("ngspice failed")
    with pytest.raises(SystemExit, match="ngspice failed"):
        shared_trim(store, "KEY", 19, broken, "build/x")
    assert not os.path.exists(os.path.join(store, "KEY.json"))
