# ---------------------------------------------------------------------------------------------
# somarun.py: simulation runner of the soma's command benches
# ---------------------------------------------------------------------------------------------
"""Simulation runner of the soma's command benches (trim, linearity, lowend, tempco, supply).

Each deck includes the corner's $SIGNOFF_HEADER (models, temperature, seed, parameters) and
$SIGNOFF_NETLIST (the listed leaf cells), then the same bench fixture as the neuron decks
(benches/fixture.spice, which includes cells/soma.spice). Every ngspice run is one process on
one thread in its own folder under $SIGNOFF_DIR; independent runs (the 1 nA and 8 nA transients
of a gain, the gains at several temperatures or supplies) go side by side, at most PARALLEL at
once. A run that fails, or prints an error, stops the bench with a non-zero exit. Runs are
limited by simulated time, never by wall-clock time.

Rates come from SPIKE's rising edges alone; the counter flop on SPIKE is the bench's load, and
whether it toggles is the neuron bench's figure (counter_misses), never a reason to stop here.
Every process of a sample draws the same mismatch: signoff's header sets the seed, and the soma
decks differ only in .control lines.

The production trim (Corner.trim) is shared by the benches of one run: its result goes to
.trim/KEY.json in the run's spec folder (two levels above $SIGNOFF_DIR), KEY being a sha256 of
everything the trim's result follows (trim_inputs: the header less its title, .temp and
.param vdd lines, which the trim's 27 C and 0.6 V override; the netlist less its title; the
fixture and the cells it includes; MIM factor, VREF, default code, the trim's settings and the
code that builds and searches). The first bench with a key simulates the trim in its own folder
under an exclusive lock on .trim/KEY.lock; the others wait on the lock, read the result and print
"trim read from FOLDER", the folder of the runs that measured it (a note, not a figure). A result
file that is garbled, incomplete or for another key stops the bench.
"""
import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure.bench import load, spike_edges  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.rates import g_trim, rate_hz  # noqa: E402
from measure.trim import trim_search  # noqa: E402

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{ROOT}' )
"""

# ngspice processes of one bench at once (one thread each)
PARALLEL = 2
# periods averaged for a rate, counted from the first spike on (the first ramp starts from the
# operating point, every later one from a reset); periods at tt differ by less than 0.05 %
PERIODS = {1e-10: 2, 3e-10: 3, 1e-9: 4, 3e-9: 4, 1e-8: 4}
# the production trim's gain, and every gain compared with it (tempco, supply): eight periods at
# 1 nA and 8 nA (the specification's trim)
GAIN_CURRENTS = (1e-9, 8e-9)
GAIN_PERIODS = 8
# longest step: the resets (tens of ns) must be resolved (benches/fixture.spice)
TMAX = 0.2e-6
# the production trim's conditions: always 27 C and 0.6 V, whatever the corner's own
TRIM_TEMP = 27
TRIM_VDD = 0.6
# the files whose text the trim's result follows besides the deck's own (the key of a shared trim)
TRIM_CODE = ("benches/somarun.py", "measure/trim.py", "measure/rates.py", "measure/bench.py")
# format of a shared trim's result file
TRIM_FORMAT = 1


def ngspice_failure(log, returncode):
    """The reason a finished ngspice run cannot be trusted, or None."""
    bad = [ln for ln in log.splitlines() if ln.lower().startswith(("error", "fatal"))
           or "timestep too small" in ln.lower() or "simulation(s) aborted" in ln.lower()]
    if returncode != 0 or bad:
        return "; ".join(bad[:3]) or f"exit {returncode}"
    return None


def _collect(folder, files):
    """Close a run's stdout and stderr files and write and return its log, stdout then stderr."""
    text = []
    for f in files:
        f.close()
        with open(f.name, encoding="utf-8", errors="replace") as g:
            text.append(g.read())
    log = "".join(text)
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)
    return log


def run_side_by_side(jobs, parallel=PARALLEL, poll=0.2):
    """Run commands, at most `parallel` at once, in the order given; returns their logs in that order.

    jobs: list of (argv, folder). Each command's stdout goes to folder/run.out and its stderr to
    folder/run.err, apart (ngspice's notes on stderr would otherwise land inside printed lines);
    its log, stdout then stderr, is written to folder/run.log and returned. When one fails
    (non-zero exit, or an error line in its log), the runs still going are stopped and SystemExit
    names the failed folder. The wait is a poll of the runs' own exit, not a time limit.
    """
    if parallel < 1:
        raise ValueError("parallel must be at least 1")
    logs = [None] * len(jobs)
    todo = list(enumerate(jobs))
    running = []          # (index, folder, Popen, (stdout file, stderr file))
    failed = None
    try:
        while (todo and failed is None) or running:
            while todo and failed is None and len(running) < parallel:
                k, (argv, folder) = todo.pop(0)
                out = (open(os.path.join(folder, "run.out"), "w"),
                       open(os.path.join(folder, "run.err"), "w"))
                running.append((k, folder, subprocess.Popen(argv, cwd=folder, stdout=out[0],
                                                            stderr=out[1]), out))
            still = []
            for k, folder, proc, out in running:
                if proc.poll() is None:
                    still.append((k, folder, proc, out))
                    continue
                logs[k] = _collect(folder, out)
                why = ngspice_failure(logs[k], proc.returncode)
                if why and failed is None:
                    failed = f"ngspice failed in {folder}: {why}"
            running = still
            if failed:
                for _, folder, proc, out in running:
                    proc.kill()
                    proc.wait()
                    _collect(folder, out)
                running = []
            elif running:
                time.sleep(poll)
    finally:
        for _, folder, proc, out in running:
            proc.kill()
            proc.wait()
            _collect(folder, out)
    if failed:
        raise SystemExit(failed)
    return logs


def _without_title(text):
    """The text's lines less the first when it is a comment (signoff names the bench or corner there)."""
    lines = text.splitlines()
    return lines[1:] if lines and lines[0].lstrip().startswith("*") else lines


def _key_text(path):
    """A file's text for the trim's key; a file that cannot be read stops the bench."""
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except OSError as err:
        raise SystemExit(f"the trim's key needs {path}: {err}") from None


def header_for_trim(text):
    """The header's text less the lines that the trim overrides or that do not change its result.

    Left out: the first line when it is a comment (signoff names the bench's corner and conditions
    there), every `.temp` line and every `.param vdd=...` line holding vdd alone: the trim's decks
    set `.temp 27` and `.param vdd=0.6` after the header, and a later line overrides the header's
    (ngspice 45 with ngbehavior=hsa). Everything else (models, seed, MC switches, vref, mim ...)
    stays, so that two headers differing in any of it give two keys.
    """
    keep = [ln for ln in _without_title(text) if not re.fullmatch(r"\s*\.temp\s+\S+\s*", ln, re.I)
            and not re.fullmatch(r"\s*\.param\s+vdd\s*=\s*\S+\s*", ln, re.I)]
    return "\n".join(keep) + "\n"


def netlist_for_trim(text):
    """The netlist's text less its first line when that is a comment (signoff names the bench there)."""
    return "\n".join(_without_title(text)) + "\n"


def included_files(path, root=ROOT, seen=None):
    """[(path relative to root, text)] of a file and every file it .include's, depth first.

    Relative includes are taken from root (the decks' sourcepath). A file that cannot be read
    stops the bench: a key without it would not be the trim's.
    """
    seen = [] if seen is None else seen
    full = path if os.path.isabs(path) else os.path.join(root, path)
    name = os.path.relpath(full, root)
    if name in [n for n, _ in seen]:
        return seen
    text = _key_text(full)
    seen.append((name, text))
    for line in text.splitlines():
        got = re.match(r"\s*\.inc(?:lude)?\s+(\S+)", line, re.I)
        if got:
            included_files(got[1].strip("'\""), root, seen)
    return seen


def trim_inputs(header_text, netlist_text, mim, vref, default_code, root=ROOT):
    """[(name, text)]: everything the production trim's result follows, as text.

    The header less the lines the trim overrides (header_for_trim), the netlist less its title
    line, benches/fixture.spice and every file it includes (cells/soma.spice and its includes),
    the MIM factor, VREF, the default code, the trim's settings, and the text of the code that
    builds the decks and searches (TRIM_CODE).
    """
    settings = (f"temp={TRIM_TEMP:g} vdd={TRIM_VDD:g} currents={','.join(f'{c:g}' for c in GAIN_CURRENTS)} "
                f"periods={GAIN_PERIODS} tmax={TMAX:g} mim={float(mim)!r} vref={float(vref)!r} "
                f"default_code={int(default_code)}\n" + SPICEINIT)
    out = [("header", header_for_trim(header_text)), ("netlist", netlist_for_trim(netlist_text)),
           ("settings", settings)]
    out += included_files(os.path.join("benches", "fixture.spice"), root)
    out += [(name, _key_text(os.path.join(root, name))) for name in TRIM_CODE]
    return out


def trim_key(inputs):
    """A sha256 of the inputs [(name, text)], each name and text with its length (no two lists alike)."""
    h = hashlib.sha256()
    for name, text in inputs:
        for part in (name, text):
            data = part.encode("utf-8")
            h.update(f"{len(data)}:".encode())
            h.update(data)
    return h.hexdigest()


def trim_store(signoff_dir):
    """The folder of shared trims: .trim in the run's spec folder, two levels above $SIGNOFF_DIR
    (spec/BENCH/CORNER), so that `signoff run` and `signoff sim` each share within their own run."""
    return os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(signoff_dir))), ".trim")


def check_trim_result(data, key, default_code):
    """(code, gain, untrimmed, trace, folder) from a shared result file's data; SystemExit if it is
    not whole and for this key."""
    def bad(why):
        raise SystemExit(f"shared trim result {key}.json is unusable: {why}; delete the run's "
                         f"folder and run again") from None
    if not isinstance(data, dict):
        bad("not a JSON object")
    if data.get("format") != TRIM_FORMAT:
        bad(f"format {data.get('format')!r}, not {TRIM_FORMAT}")
    if data.get("key") != key:
        bad(f"it is for key {data.get('key')!r}")
    missing = [k for k in ("code", "gain", "untrimmed", "trace", "folder") if k not in data]
    if missing:
        bad(f"it lacks {', '.join(missing)}")
    trace = data["trace"]
    if not (isinstance(trace, list) and trace and all(
            isinstance(p, list) and len(p) == 2 and type(p[0]) is int and 0 <= p[0] <= 31
            and type(p[1]) is float and math.isfinite(p[1]) and p[1] > 0 for p in trace)):
        bad(f"its trace is not a list of [code, gain]: {trace!r}")
    trace = [(c, g) for c, g in trace]
    code, gain, untrimmed, folder = data["code"], data["gain"], data["untrimmed"], data["folder"]
    if type(code) is not int or dict(trace).get(code) != gain:
        bad(f"code {code!r} with gain {gain!r} is not in its trace")
    if dict(trace).get(default_code) != untrimmed:
        bad(f"untrimmed gain {untrimmed!r} is not the trace's at the default code {default_code}")
    if not (isinstance(folder, str) and folder):
        bad(f"folder {folder!r}")
    return code, gain, untrimmed, trace, folder


def shared_trim(store, key, default_code, compute, folder):
    """The trim of this key: read from store/KEY.json, or computed once and written there.

    compute() -> (code, gain, untrimmed, trace) runs the trim; folder is where its runs go. The
    first caller takes an exclusive lock on store/KEY.lock and computes; any other waits on the
    lock, then reads. The result is written whole (a temporary file renamed). Returns
    (code, gain, untrimmed, trace, folder of the runs, True if read). A result file that is
    garbled, incomplete or for another key stops the bench (SystemExit), never a recompute.
    """
    os.makedirs(store, exist_ok=True)
    path = os.path.join(store, f"{key}.json")
    with open(os.path.join(store, f"{key}.lock"), "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if os.path.exists(path):
                try:
                    with open(path, encoding="utf-8") as f:
                        data = json.load(f)
                except (OSError, ValueError) as err:
                    raise SystemExit(f"shared trim result {path} is unreadable: {err}") from None
                return check_trim_result(data, key, default_code) + (True,)
            code, gain, untrimmed, trace = compute()
            data = {"format": TRIM_FORMAT, "key": key, "folder": str(folder), "code": int(code),
                    "gain": float(gain), "untrimmed": float(untrimmed),
                    "trace": [[int(c), float(g)] for c, g in trace]}
            check_trim_result(json.loads(json.dumps(data)), key, default_code)
            fd, tmp = tempfile.mkstemp(prefix=f".{key}.", dir=store)
            try:
                with os.fdopen(fd, "w", encoding="utf-8") as f:
                    json.dump(data, f, indent=1)
                    f.flush()
                    os.fsync(f.fileno())
                os.replace(tmp, path)
            except BaseException:
                if os.path.exists(tmp):
                    os.unlink(tmp)
                raise
            return code, gain, untrimmed, trace, str(folder), False
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


class Corner:
    """What signoff tells a command bench about its corner, sample and parameters."""

    def __init__(self):
        env = os.environ
        try:
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.folder = env["SIGNOFF_DIR"]
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.vref = float(env["SIGNOFF_VREF"])
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: run this bench through signoff") from None
        self.mim = float(env.get("SIGNOFF_MIM", "1"))
        self.runs = 0

    def deck(self, control, temp=None, vdd=None, fixture=True):
        """A deck: header, the corner's overrides, the cells, the fixture, a .control block."""
        lines = [f"* soma command bench at {self.name}", f".include {self.header}"]
        if temp is not None:
            lines.append(f".temp {temp:g}")
        if vdd is not None:
            lines.append(f".param vdd={vdd:g}")
        if self.mim != 1:
            # MIM capacitance at {mim} of the kit's nominal (trim_mim: 0.85 and 1.15), area
            # capacitance and edge pinned, at every corner. The row scales the nominal on purpose,
            # not the corner's own value: 0.85..1.15 of nominal brackets the kit's cap corners
            # (-11 %..+11.5 %), and scaling a corner's value again (cap low 0.89 x 0.85, cap high
            # 1.115 x 1.15) would ask a raw gain error of -22 %..+32 %, more than the trim reaches
            # (plan, Gain and trim; review V2). Written in the kit's own form: ngspice keeps a
            # .param with a GAUSS term over a later plain one, so a plain override is silently
            # ignored (docs/design-notes.md)
            lines.append(f".param sw_cap_mim_ca = {{{2.0e-15 * self.mim:.6g}}} + 0*GAUSS(0,0.027,1)")
            lines.append(".param sw_cap_mim_dw = {1.5e-7} + 0*AGAUSS(0,2.4e-08,1)")
        lines.append(f".include {self.netlist}")
        if fixture:
            lines.append(f".include {os.path.join(ROOT, 'benches', 'fixture.spice')}")
        return "\n".join(lines + [".control"] + control + [".endc", ".end", ""])

    def _folder(self, text, tag):
        """A fresh numbered folder holding the deck and its .spiceinit."""
        self.runs += 1
        where = os.path.join(self.folder, f"{self.runs:03d}_{tag}")
        os.makedirs(where, exist_ok=True)
        with open(os.path.join(where, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        with open(os.path.join(where, "run.sp"), "w") as f:
            f.write(text)
        return where

    def run_many(self, decks):
        """Run decks [(text, tag)] side by side (at most PARALLEL at once); returns [(folder, log)]."""
        folders = [self._folder(text, tag) for text, tag in decks]
        logs = run_side_by_side([(["ngspice", "-b", "run.sp"], where) for where in folders])
        return list(zip(folders, logs))

    def run(self, text, tag):
        """Run one deck in its own folder; returns (folder, log). Exits non-zero on any failure."""
        return self.run_many([(text, tag)])[0]

    def rate_deck(self, code, current, periods, temp=None, vdd=None):
        """One transient at one code and synapse current; SPIKE goes to spike.txt."""
        period = 1.0 / (5e12 * current)
        # room for a rate 24 % under 5.00 kHz/nA (the first ramp and the periods counted); the
        # lowest seen is 16 % under (untrimmed, slow, MIM at 1.15; sign-off run of 2026-12-25).
        # Too few spikes stop the bench (rate_hz), never a short figure.
        stop = period * (periods + 1.1) * 1.3
        control = [f"alterparam code={code}", f"alterparam isyn={current:g}", "reset",
                   "save v(spike)",
                   f"tran {period / 200:.4g} {stop:.4g} 0 {min(period / 400, TMAX):.4g}",
                   "wrdata spike.txt v(spike)"]
        return self.deck(control, temp, vdd)

    def rates_many(self, points):
        """Spike rates (Hz) for points [(code, current, periods, temp, vdd)], run side by side.

        Each point is its own ngspice process; the longest runs (lowest currents) start first.
        Returns {point: rate}. A missing or garbled waveform, or too few spikes, stops the bench.
        """
        order = sorted(points, key=lambda p: (p[1], p[3] is None, p[3] or 0, p[4] or 0))
        decks = []
        for code, current, periods, temp, vdd in order:
            tag = f"c{code}_{current * 1e12:.0f}pa" + (f"_{temp:g}c" if temp is not None else "") \
                + (f"_{vdd * 1e3:.0f}mv" if vdd is not None else "")
            decks.append((self.rate_deck(code, current, periods, temp, vdd), tag))
        out = {}
        for point, (where, _) in zip(order, self.run_many(decks)):
            code, current, periods, temp, vdd = point
            level_vdd = self.vdd if vdd is None else vdd
            try:
                t, (spike,) = load(os.path.join(where, "spike.txt"), 1)
                out[point] = rate_hz(spike_edges(t, spike, level_vdd), periods=periods, skip=0)
            except MeasureError as err:
                raise SystemExit(f"rate at code {code}, {current:g} A in {where}: {err}") from None
        return out

    def rates(self, code, currents, temp=None, vdd=None):
        """Spike rates (Hz) at each synapse current, at one trim code: {current: rate}."""
        pts = [(code, c, PERIODS[c], temp, vdd) for c in currents]
        got = self.rates_many(pts)
        return {p[1]: got[p] for p in pts}

    def gains(self, conditions):
        """g_trim in kHz/nA at each (code, temp, vdd): 1 nA and 8 nA over GAIN_PERIODS periods.

        Every transient of every condition runs side by side (at most PARALLEL at once).
        """
        pts = {cond: [(cond[0], c, GAIN_PERIODS, cond[1], cond[2]) for c in GAIN_CURRENTS]
               for cond in conditions}
        got = self.rates_many([p for ps in pts.values() for p in ps])
        return {cond: g_trim(got[ps[0]], got[ps[1]]) * 1e-12 for cond, ps in pts.items()}

    def gain(self, code, temp=None, vdd=None):
        """g_trim in kHz/nA at a code: rates at 1 nA and 8 nA, the two transients side by side."""
        return self.gains([(code, temp, vdd)])[(code, temp, vdd)]

    def vthr_table(self, temp=None, vdd=None):
        """VTHR at every code from a DC run of the divider alone (threshold cell, VREF through 10 kOhm)."""
        control = []
        for code in range(32):
            for bit in range(5):
                level = (self.vdd if vdd is None else vdd) * ((code >> bit) & 1)
                control.append(f"alter vt{bit} dc={level:g}")
            control += ["op", f'echo "vthr_{code} = $&v(vthr)"']
        body = ["vref_s vref_s 0 {vref}", "rvref vref_s vref 10k"]
        body += [f"vt{b} t{b}_s 0 0" for b in range(5)] + [f"rt{b} t{b}_s t{b} 10k" for b in range(5)]
        body += ["xthr vref vthr t0 t1 t2 t3 t4 0 threshold",
                 # res_xhigh_po has a false operating point of kilovolts: gmin stepping first
                 ".options noopiter"]
        text = self.deck(control, temp, vdd, fixture=False).replace(".control", "\n".join(body) + "\n.control", 1)
        _, log = self.run(text, "vthr")
        table = {}
        for line in log.splitlines():
            if line.startswith("vthr_"):
                try:
                    name, value = line.split("=")
                    table[int(name.strip()[5:])] = float(value)
                except ValueError:
                    raise SystemExit(f"the divider's DC run printed a garbled line: {line!r}") from None
        if sorted(table) != list(range(32)):
            raise SystemExit(f"the divider's DC run gave VTHR for {len(table)} of 32 codes")
        wrong = [c for c, v in table.items() if not 0 < v < self.vref]
        if wrong:
            raise SystemExit(f"false operating point of the divider at codes {wrong}")
        return table

    def trim_search(self, default_code):
        """The production trim at 27 C and 0.6 V, simulated here: (code, gain, untrimmed gain, trace)."""
        vthr = self.vthr_table(temp=TRIM_TEMP, vdd=TRIM_VDD)
        try:
            code, gain, trace = trim_search(lambda c: self.gain(c, temp=TRIM_TEMP, vdd=TRIM_VDD), vthr,
                                            self.vref, default_code)
        except MeasureError as err:
            raise SystemExit(f"trim search failed: {err}") from None
        untrimmed = dict(trace)[default_code]
        return code, gain, untrimmed, trace

    def trim_key(self, default_code):
        """The key of this corner's trim (trim_inputs): from the header's and netlist's text."""
        return trim_key(trim_inputs(_key_text(self.header), _key_text(self.netlist), self.mim,
                                    self.vref, default_code))

    def trim(self, default_code):
        """The production trim at 27 C and 0.6 V: returns (code, gain, untrimmed gain, trace).

        Shared by every bench of a run whose trim has the same key (shared_trim): the first
        simulates it in its own folder, the others read its result and print where it came from.
        """
        code, gain, untrimmed, trace, where, read = shared_trim(
            trim_store(self.folder), self.trim_key(default_code), default_code,
            lambda: self.trim_search(default_code), self.folder)
        if read:
            print(f"trim read from {where}")
        return code, gain, untrimmed, trace


def default_code():
    """The default code, nearest VREF/3, as set in the bench fixture."""
    with open(os.path.join(ROOT, "benches", "fixture.spice")) as f:
        for line in f:
            if line.startswith(".param code"):
                return int(line.split("=")[1])
    raise SystemExit("benches/fixture.spice has no .param code line")
