"""Simulation runner of the soma's command benches (trim, linearity, lowend, tempco, supply).

Each deck includes the corner's $SIGNOFF_HEADER (models, temperature, seed, parameters) and
$SIGNOFF_NETLIST (the listed leaf cells), then the same bench fixture as the neuron decks
(benches/fixture.spice, which includes cells/soma.spice). Every ngspice run is one process on
one thread in its own folder under $SIGNOFF_DIR; a run that fails, or prints an error, stops
the bench with a non-zero exit. Runs are limited by simulated time, never by wall-clock time.
"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure.bench import load, spikes_and_flop  # noqa: E402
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

# periods averaged for a rate, counted from the first spike on (the first ramp starts from the
# operating point, every later one from a reset); periods at tt differ by less than 0.05 %
PERIODS = {1e-10: 2, 3e-10: 3, 1e-9: 4, 3e-9: 4, 8e-9: 4, 1e-8: 4}
# longest step: the resets (tens of ns) must be resolved (benches/fixture.spice)
TMAX = 0.2e-6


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
            # MIM capacitance scaled by {mim} (trim_mim): area capacitance and edge pinned. Written
            # in the kit's own form: ngspice keeps a .param with a GAUSS term over a later plain
            # one, so a plain override is silently ignored (docs/design-notes.md)
            lines.append(f".param sw_cap_mim_ca = {{{2.0e-15 * self.mim:.6g}}} + 0*GAUSS(0,0.027,1)")
            lines.append(".param sw_cap_mim_dw = {1.5e-7} + 0*AGAUSS(0,2.4e-08,1)")
        lines.append(f".include {self.netlist}")
        if fixture:
            lines.append(f".include {os.path.join(ROOT, 'benches', 'fixture.spice')}")
        return "\n".join(lines + [".control"] + control + [".endc", ".end", ""])

    def run(self, text, tag):
        """Run one deck in its own folder; returns (folder, log). Exits non-zero on any failure."""
        self.runs += 1
        where = os.path.join(self.folder, f"{self.runs:03d}_{tag}")
        os.makedirs(where, exist_ok=True)
        with open(os.path.join(where, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        with open(os.path.join(where, "run.sp"), "w") as f:
            f.write(text)
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True)
        log = proc.stdout + proc.stderr
        with open(os.path.join(where, "run.log"), "w") as f:
            f.write(log)
        bad = [ln for ln in log.splitlines() if ln.lower().startswith(("error", "fatal"))
               or "timestep too small" in ln.lower() or "simulation(s) aborted" in ln.lower()]
        if proc.returncode != 0 or bad:
            raise SystemExit(f"ngspice failed in {where}: " + ("; ".join(bad[:3]) or f"exit {proc.returncode}"))
        return where, log

    def rates(self, code, currents, temp=None, vdd=None, tag="rates"):
        """Spike rates (Hz) at each synapse current, at one trim code, in one ngspice process."""
        control = [f"alterparam code={code}"]
        for k, current in enumerate(currents):
            period = 1.0 / (5e12 * current)
            stop = period * (PERIODS[current] + 1.1) * 1.3  # room for a soma 25 % slow
            control += [f"alterparam isyn={current:g}", "reset", "save v(spike) v(q)",
                        f"tran {period / 200:.4g} {stop:.4g} 0 {min(period / 400, TMAX):.4g}",
                        f"wrdata r{k}.txt v(spike) v(q)"]
        where, _ = self.run(self.deck(control, temp, vdd), tag)
        level_vdd = self.vdd if vdd is None else vdd
        out = {}
        for k, current in enumerate(currents):
            t, (spike, q) = load(os.path.join(where, f"r{k}.txt"), 2)
            out[current] = rate_hz(spikes_and_flop(t, spike, q, level_vdd), periods=PERIODS[current], skip=0)
        return out

    def gain(self, code, temp=None, vdd=None):
        """g_trim in kHz/nA at a code: rates at 1 nA and 8 nA."""
        f = self.rates(code, [1e-9, 8e-9], temp, vdd, tag=f"gain_c{code}")
        return g_trim(f[1e-9], f[8e-9]) * 1e-12  # Hz/A to kHz/nA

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
                name, value = line.split("=")
                table[int(name.strip()[5:])] = float(value)
        if sorted(table) != list(range(32)):
            raise SystemExit(f"the divider's DC run gave VTHR for {len(table)} of 32 codes")
        wrong = [c for c, v in table.items() if not 0 < v < self.vref]
        if wrong:
            raise SystemExit(f"false operating point of the divider at codes {wrong}")
        return table

    def trim(self, default_code):
        """The production trim at 27 C and 0.6 V: returns (code, gain, untrimmed gain, trace)."""
        vthr = self.vthr_table(temp=27, vdd=0.6)
        try:
            code, gain, trace = trim_search(lambda c: self.gain(c, temp=27, vdd=0.6), vthr,
                                            self.vref, default_code)
        except MeasureError as err:
            raise SystemExit(f"trim search failed: {err}") from None
        untrimmed = dict(trace)[default_code]
        return code, gain, untrimmed, trace


def default_code():
    """The default code, nearest VREF/3, as set in the bench fixture."""
    with open(os.path.join(ROOT, "benches", "fixture.spice")) as f:
        for line in f:
            if line.startswith(".param code"):
                return int(line.split("=")[1])
    raise SystemExit("benches/fixture.spice has no .param code line")
