"""Bench set-up, ngspice runs and the stimuli that every bench shares."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "pll_core.spice"
BEHAVIOURAL = ROOT / "spice" / "behavioural" / "blocks.spice"

WINDOW = (0.45, 1.25)
VMID = 0.85
LEVELS = [0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25]
N = 16
# Largest time step of the loop and monitor runs, as a fraction of an oscillator cycle. ngspice
# shortens steps on the edges, which are read by interpolation, and 1/50 would not fit CI's time;
# the monitor bench uses the same step, under which the loop counts the monitor's hits.
STEP_PER_CYCLE = 1 / 30
SAMPLER_LOAD = "xload clk_out VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1"


class BenchError(Exception):
    pass


class Setup:
    def __init__(self, behavioural=()):
        self.header = Path(_environment("SIGNOFF_HEADER"))
        self.netlist = Path(_environment("SIGNOFF_NETLIST"))
        self.folder = Path(_environment("SIGNOFF_DIR"))
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(_environment("SIGNOFF_VDD"))
        for path in (self.header, self.netlist, CORE):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.cpu_s = {}
        self.stand_ins = ""
        if behavioural:
            self.stand_ins = self.folder / "behavioural.spice"
            self.stand_ins.write_text(_subcircuits(BEHAVIOURAL.read_text(), behavioural))

    def includes(self, core=False, ahead="", klu=True):
        lines = [f'.include "{self.header if klu else self.header_without_klu()}"']
        # ngspice keeps the first definition of a subcircuit, so stand-ins go ahead of the netlist
        if self.stand_ins:
            lines.append(f'.include "{self.stand_ins}"')
        if ahead:
            lines.append(ahead)
        lines.append(f'.include "{self.netlist}"')
        if core:
            lines.append(f'.include "{CORE}"')
        return "\n".join(lines)


    def header_without_klu(self):
        """The header with KLU taken out of its options, for decks that run .noise, which KLU breaks."""
        path = self.folder / "header_sparse.spice"
        if not path.is_file():
            lines = []
            for line in self.header.read_text().split("\n"):
                if line.lower().startswith(".option"):
                    line = " ".join(word for word in line.split() if word.lower() != "klu")
                lines.append(line)
            text = "\n".join(lines)
            if re.search(r"(?i)\bklu\b", text):
                raise BenchError(f"{self.header} names KLU outside its .option lines")
            path.write_text(text)
        return path


def _environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff (signoff sim signoff/pll.toml BENCH)")
    return value


def _subcircuits(text, names):
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match[1].lower()] = match[0]
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError(f"no behavioural stand-in for {', '.join(missing)}")
    models = "\n".join(line for line in text.split("\n") if line.lower().startswith(".model"))
    return "\n\n".join(found[name.lower()] for name in names) + "\n" + models + "\n"


# ngspice

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"could not find a valid modelname|unable to open|no such vector")


def simulate(setup, name, body, signals, stop, step, core=False, ahead=""):
    """Run one transient and return its waveforms."""
    raw = setup.folder / f"{name}.raw"
    deck = setup.folder / f"{name}.spice"
    log = setup.folder / f"{name}.log"
    raw.unlink(missing_ok=True)
    deck.write_text("\n".join([
        f"* {name}",
        setup.includes(core, ahead),
        body,
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save time {' '.join(signals)}",
        f"tran {step:.4g} {stop:.9g} 0 {step:.4g}",
        f"write {raw.name} {' '.join(signals)}",
        ".endc",
        ".end",
    ]) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup.cpu_s[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"info: {name} took {setup.cpu_s[name]:.0f} s of CPU", file=sys.stderr)
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    if done.returncode != 0 or ERRORS.search(text):
        cause = ERRORS.search(text)
        raise BenchError(f"ngspice failed in {name} ({cause[0].strip() if cause else f'exit {done.returncode}'}); see {log}")
    if not raw.is_file():
        raise BenchError(f"ngspice wrote no waveforms for {name}; see {log}")
    waves = measure.read_raw(raw)
    if waves["time"][-1] < stop - 1e-12:
        raise BenchError(f"{name} stopped at {waves['time'][-1]:.6g} s, before {stop:.6g} s; see {log}")
    return waves


def run_control(setup, name, body, control, core=False, ahead="", klu=True):
    """Run a deck with its own control lines, for analyses other than one transient, and return ngspice's output."""
    deck = setup.folder / f"{name}.spice"
    log = setup.folder / f"{name}.log"
    deck.write_text("\n".join([f"* {name}", setup.includes(core, ahead, klu), body, ".control", "set num_threads=1",
                               *control, ".endc", ".end"]) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup.cpu_s[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"info: {name} took {setup.cpu_s[name]:.0f} s of CPU", file=sys.stderr)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or ERRORS.search(text):
        cause = ERRORS.search(text)
        raise BenchError(f"ngspice failed in {name} ({cause[0].strip() if cause else f'exit {done.returncode}'}); see {log}")
    return text


def supplies(vdd):
    """Bench supplies through 1 ohm each; their currents are read at the sources."""
    return "\n".join([
        f"vsupa supa 0 {vdd}",
        "rsupa supa VDDA 1",
        f"vsupd supd 0 {vdd}",
        "rsupd supd VDDD 1",
        "vss VSS 0 0",
    ])


def logic(name, level, vdd):
    """A logic-side control held at 0 or 1, behind the 100 ohm of a standard-cell output."""
    return f"v{name}_src {name}_src 0 {vdd if level else 0}\nr{name} {name}_src {name} 100"


# The ring is enabled after the operating point, which does not converge at ff with the ring
# running. It runs within 0.3 % of its final frequency from its second feedback cycle after the
# enable (dry run at tt, 62.5 MHz preset), so 50 ns covers the start.
RING_START = 1e-9
WARMUP_NS = 50.0


def ring_enable(vdd):
    return (f"vvco_en vco_en_src 0 pwl(0 0 {RING_START:.6g} 0 {RING_START + 100e-12:.6g} {vdd})\n"
            "rvco_en vco_en_src vco_en 100")


# two inverters about as strong as the oscillator's level restorer
CLOCK_DRIVER = """.subckt clock_driver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15
.ends"""


def first_regular_edge(fb, whole, settled):
    """Index of the first feedback edge after the oscillator has settled that sits a whole count after the one before."""
    for index in range(1, len(fb)):
        if fb[index - 1] > settled and abs(fb[index] - fb[index - 1] - whole) < 0.05 * whole:
            return index
    raise BenchError(f"{len(fb)} feedback edges, none a whole count after the one before once settled: the ring or divider did not run")


def reference_delay(setup):
    """Delay from the reference source's start to ref_clk at mid-supply, the receiver on its own supply."""
    vdd = setup.vdd
    body = [
        f"vsup sup 0 {vdd}",
        "vss VSS 0 0",
        f"vref ref_src 0 pulse(0 {vdd} 1n 200p 200p 8n 16n)",
        "rref ref_src ref_in 50",
        "xrefbuf ref_in ref_clk sup VSS pll_refbuf",
        "cw_ref ref_clk VSS 12f",
        "xpfd ref_clk fb_dummy u ub d db sup VSS pll_pfd",
        "vfb fb_dummy 0 0",
    ]
    waves = simulate(setup, "refbuf", "\n".join(body), ["v(ref_in)", "v(ref_clk)"], stop=20e-9, step=5e-12)
    out = measure.crossings(waves["time"], waves["v(ref_clk)"], vdd / 2, "rise")
    if len(out) < 1:
        raise BenchError("the reference receiver gave no edge")
    return float(out[0]) - 1e-9
