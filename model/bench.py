"""The model bench: block figures of the circuit at one corner, then the model run at them.

The open loop's AC and DC sweeps, the pins' sweeps and the reference's start set the parameters.
The whole circuit's AC, THD and wake-up run beside them, and the model is held against each.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError, ac, guard, tone, wake
from meas.post import Corner
from meas.waves import read_table
from model import extract

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "viobiq.osdi"
THD_PERIODS = 20
LP_PERIODS = 10
# LP is compared in its own passband
LP_DIVIDER = 8
THD_LEVELS_A = (5e-6, 20e-6)
WAKE_INPUT_A = 2e-6
ENABLE_AT = 100e-9
WAKE_STOP = 2.1e-6
WAKE_STEPS = 6
# the open loop's DC sweeps about the held levels of B and A
SWEEP_B = 0.3
SWEEP_A = 0.4
SWEEP_STEP = 2e-3
# swing on B of the copy's own distortion run
COPY_SWING = 0.01

LOADS = """\
xloadbp NBP NBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
vsensebp NBP BP 0
xloadlp NLP NLP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
vsenselp NLP LP 0
"""

# the reference current, read from a copy of MREF outside the block on its buffered VBN
REFERENCE_COPY = """\
erefgate REFG 0 xdut.vbn 0 1
vrefsense REFG REFD 0
xrefcopy REFD REFG 0 0 sky130_fd_pr__nfet_01v8 L=5.6 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
+ nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 mult=1
"""

CONTROL_START = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

# quiescent level of IN, with the mixer's source lifted
LEVEL = """\
alter rsource = 1e12
op
let level = v(in)
echo "probe level $&level"
alter vq dc = $&level
alter rsource = 20k
op
"""

IREF = """\
let iref = i(vrefsense)
echo "probe iref $&iref"
"""


class Run:
    def __init__(self, environ):
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise MeasureError(f"not run by signoff: {error} is not set") from None
        self.corner = Corner(environ)
        self.cells = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        if not self.cells.is_file():
            raise MeasureError(f"{self.cells}: no such file")

    def includes(self, *extra):
        lines = [f".include {self.header}", f".include {self.cells}"]
        lines += [f".include {path}" for path in extra]
        return "\n".join(lines) + "\n"

    def supplies(self, enable="dc {vdd}"):
        return ("vdd VDD 0 {vdd}\nvlogic VLOGIC 0 {vdd}\n"
                f"ven ENI 0 {enable}\n"
                "xen ENI 0 0 VLOGIC VLOGIC EN sky130_fd_sc_hd__buf_2\n")

    def wake_source(self):
        return self.supplies(f"pwl(0 0 {ENABLE_AT - 1e-9:g} 0 {ENABLE_AT:g} {{vdd}})")

    def simulate(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out,
                                    stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        if status != 0 or "error" in text.lower() and "no error" not in text.lower():
            bad = [line for line in text.splitlines() if "error" in line.lower()][:3]
            raise MeasureError(f"{deck.name} failed (exit {status}): {'; '.join(bad)}")
        return guard.read_probes(log)


def open_top(folder):
    """The top level with node A brought out, for the open-loop bench."""
    text = (ROOT / "spice" / "viobiq.spice").read_text()
    head = ".subckt viobiq VDD VSS EN IN BP LP"
    if head not in text:
        raise MeasureError("spice/viobiq.spice: top-level header not found")
    path = folder / "viobiq_open.spice"
    path.write_text(text.replace(head, head.replace("viobiq", "viobiq_open") + " NA")
                    .replace(".ends viobiq", ".ends viobiq_open"))
    return path


# whole circuit

def circuit(run):
    top = ROOT / "spice" / "viobiq.spice"
    text = ("* viobiq whole circuit: levels and AC\n" + run.includes(run.netlist, top)
            + run.supplies() + "xdut VDD 0 EN IN BP LP viobiq\n" + REFERENCE_COPY
            + "iin 0 IN dc 0 ac 1\nrsource IN VQ 20k\nvq VQ 0 0.4\n" + LOADS
            + CONTROL_START + LEVEL + IREF + """\
let ibp0 = i(vsensebp)
let ilp0 = i(vsenselp)
let idd = i(vdd)
let vbp = v(bp)
let vlp = v(lp)
echo "probe ibp0 $&ibp0"
echo "probe ilp0 $&ilp0"
echo "probe idd $&idd"
echo "probe vbp $&vbp"
echo "probe vlp $&vlp"
""" + AC_ANALYSIS.format(name="ac") + """\
meas ac fdrive max_at bp
echo "probe fdrive $&fdrive"
.endc
.end
""")
    probes = run.simulate("circuit", text)
    guard.check_iref(abs(probes["iref"]) * 1e6, run.corner.process, run.corner.res, run.corner.temp)
    response = read_response(run.folder / "ac.txt")
    return {**response, "fdrive": probes["fdrive"], "level": probes["level"],
            "ibp0": abs(probes["ibp0"]), "ilp0": abs(probes["ilp0"]),
            "vbp": probes["vbp"], "vlp": probes["vlp"],
            "iq": abs(probes["idd"]) - abs(probes["ibp0"]) - abs(probes["ilp0"])}


AC_ANALYSIS = """\
ac dec 400 1e6 1e10
let bp = mag(i(vsensebp))
let bpr = real(i(vsensebp))
let bpi = imag(i(vsensebp))
let lpr = real(i(vsenselp))
let lpi = imag(i(vsenselp))
wrdata {name}.txt bpr bpi lpr lpi
"""


def read_response(path):
    table = read_table(path, ["frequency", "bpr", "bpi", "lpr", "lpi"])
    frequency = table["frequency"]
    bp = table["bpr"] + 1j * table["bpi"]
    lp = table["lpr"] + 1j * table["lpi"]
    centre, top = ac.peak(frequency, np.abs(bp))
    return {"frequency": frequency, "bp": bp, "lp": lp, "f0": centre,
            "q": ac.quality(frequency, np.abs(bp)), "gain_db": 20 * np.log10(top)}


def thd_cases(fdrive, prefix=""):
    """BP at f0 and LP in its passband, at each THD level."""
    cases = []
    for output, frequency, periods in (("bp", fdrive, THD_PERIODS),
                                       ("lp", fdrive / LP_DIVIDER, LP_PERIODS)):
        for level in THD_LEVELS_A:
            name = f"thd_{output}_{level * 1e6:g}"
            cases.append({"name": name, "file": prefix + name, "output": output, "level": level,
                          "frequency": frequency, "periods": periods})
    return cases


def thd_analysis(fdrive, prefix=""):
    text = ""
    for case in thd_cases(fdrive, prefix):
        step = 1 / (case["frequency"] * 200)
        stop = 100e-9 + case["periods"] / case["frequency"]
        text += (f"alter @iin[sin] = [ 0 {case['level']:g} {case['frequency']:.6g} ]\n"
                 f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
                 f"let out = i(vsense{case['output']})\n"
                 f"wrdata {case['file']}.txt out\n")
    return text


def read_thd(folder, fdrive, prefix=""):
    figures = {}
    for case in thd_cases(fdrive, prefix):
        wave = read_table(folder / f"{case['file']}.txt", ["time", "out"])
        start = wave["time"][-1] - case["periods"] / case["frequency"]
        figures[case["name"]] = tone.thd_dbc(wave["time"], wave["out"], case["frequency"], start,
                                             case["periods"])
    return figures


def circuit_thd(run, level, fdrive):
    top = ROOT / "spice" / "viobiq.spice"
    text = ("* viobiq whole circuit: THD of BP at f0 and of LP in its passband\n"
            + run.includes(run.netlist, top) + run.supplies() + "xdut VDD 0 EN IN BP LP viobiq\n"
            + f"iin 0 IN dc 0 sin(0 0 {fdrive:.6g})\nrsource IN VQ 20k\nvq VQ 0 {level:.6g}\n"
            + LOADS + CONTROL_START + thd_analysis(fdrive) + ".endc\n.end\n")
    run.simulate("circuit_thd", text)
    return read_thd(run.folder, fdrive)


def wake_analysis(fdrive):
    step = 1 / (fdrive * 40)
    return (f"save i(vsensebp) v(en) {{probes}}\ntran {step:.4g} {WAKE_STOP:g} 0 {step:.4g}\n"
            "let ibp = i(vsensebp)\nlet en = v(en)\n")


def wake_time(wave, fdrive, vdd):
    """Time from EN rising until every cycle of BP lies within 1 dB of the settled amplitude."""
    steady = wake.steady_amplitude(wave["time"], wave["ibp"], fdrive)
    enable = wake.rising_edge(wave["time"], wave["en"], vdd / 2)
    ends, amplitudes = tone.cycle_amplitudes(wave["time"], wave["ibp"], fdrive, enable,
                                             wave["time"][-1])
    delay, settled = wake.wake_time(ends, amplitudes, steady, enable)
    if not settled:
        raise MeasureError("BP is still outside 1 dB of its settled amplitude at the end of the run")
    return delay, enable


def circuit_wake(run, level, fdrive):
    """The circuit's wake-up time and the reference's start delay, from one EN step."""
    top = ROOT / "spice" / "viobiq.spice"
    text = ("* viobiq whole circuit: wake-up from EN rising\n" + run.includes(run.netlist, top)
            + run.wake_source() + "xdut VDD 0 EN IN BP LP viobiq\n" + REFERENCE_COPY
            + f"iin 0 IN dc 0 sin(0 {WAKE_INPUT_A:g} {fdrive:.6g})\nrsource IN VQ 20k\n"
            + f"vq VQ 0 {level:.6g}\n" + LOADS + CONTROL_START
            + wake_analysis(fdrive).format(probes="i(vrefsense)")
            + "let iref = i(vrefsense)\nwrdata wake.txt ibp en iref\n.endc\n.end\n")
    run.simulate("circuit_wake", text)
    wave = read_table(run.folder / "wake.txt", ["time", "ibp", "en", "iref"])
    delay, enable = wake_time(wave, fdrive, run.corner.vdd)
    return delay, reference_start(wave["time"], np.abs(wave["iref"]), enable)


def reference_start(time, current, enable, share=0.9):
    """Time from EN until the reference current first reaches share of its final value."""
    final = float(np.mean(current[time >= time[-1] - 100e-9]))
    if not final > 0:
        raise MeasureError("the reference carries no current after EN rises")
    above = np.nonzero((current >= share * final) & (time > enable))[0]
    if above.size == 0:
        raise MeasureError("the reference never reaches its final current")
    return float(time[above[0]] - enable)


# pins

def pins(run, whole):
    """EN's trip point, the outputs' law and the power-down supply, with EN driven straight."""
    top = ROOT / "spice" / "viobiq.spice"
    vdd = run.corner.vdd
    text = ("* viobiq pins: EN's trip, the outputs against their pin voltage, power-down\n"
            + run.includes(run.netlist, top) + "vdd VDD 0 {vdd}\nven EN 0 dc {vdd}\n"
            + "xdut VDD 0 EN IN BP LP viobiq\n" + REFERENCE_COPY
            + f"iin 0 IN dc 0\nrsource IN VQ 20k\nvq VQ 0 {whole['level']:.6g}\n"
            + f"vbpin BP 0 dc {whole['vbp']:.6g}\nvlppin LP 0 dc {whole['vlp']:.6g}\n"
            + CONTROL_START + f"""\
dc vbpin 0 {vdd:g} 0.01
let ibp = i(vbpin)
wrdata pins_bp.txt ibp
dc vlppin 0 {vdd:g} 0.01
let ilp = i(vlppin)
wrdata pins_lp.txt ilp
dc ven 0 {vdd:g} 0.002
let iref = i(vrefsense)
wrdata pins_en.txt iref
alter ven dc = 0
op
let idd = i(vdd)
echo "probe idd_off $&idd"
.endc
.end
""")
    probes = run.simulate("pins", text)
    figures = {}
    for output in ("bp", "lp"):
        table = read_table(run.folder / f"pins_{output}.txt", ["v-sweep", f"i{output}"])
        figures[f"gout_{output}"], figures[f"voutsat_{output}"] = extract.output_law(
            table["v-sweep"], table[f"i{output}"], whole[f"v{output}"])
    table = read_table(run.folder / "pins_en.txt", ["v-sweep", "iref"])
    figures["ven"], figures["ven_width"] = extract.enable_threshold(table["v-sweep"],
                                                                    table["iref"], vdd)
    figures["goff"] = max(abs(probes["idd_off"]) / vdd, 1e-15)
    return figures


# open loop

def open_loop(run):
    top = open_top(run.folder)
    sweep = "ac dec 100 1e7 1e9\n"
    save = ("let ia = -i(vfa)\nlet ib = -i(vfb)\nlet bp = i(vsensebp)\nlet lp = i(vsenselp)\n"
            "let iar = real(ia)\nlet iai = imag(ia)\nlet ibr = real(ib)\nlet ibi = imag(ib)\n"
            "let bpr = real(bp)\nlet bpi = imag(bp)\nlet lpr = real(lp)\nlet lpi = imag(lp)\n")
    columns = "iar iai ibr ibi bpr bpi lpr lpi"
    currents = "let ia = -i(vfa)\nlet ib = -i(vfb)\nlet bp = i(vsensebp)\nlet lp = i(vsenselp)\n"
    text = ("* viobiq open loop: nodes A and B held at their own levels\n"
            + run.includes(run.netlist, top) + run.supplies()
            + "xdut VDD 0 EN IN BP LP NA viobiq_open\n" + REFERENCE_COPY
            + "vfa FA 0 dc 0 ac 0\nrfa FA NA 1e12\nvfb FB 0 dc 0 ac 0\nrfb FB IN 1e12\n" + LOADS
            + CONTROL_START + f"""\
op
let va = v(na)
let vb = v(in)
echo "probe va $&va"
echo "probe vb $&vb"
let alow = va - {SWEEP_A:g}
let ahigh = va + {SWEEP_A:g}
let blow = vb - {SWEEP_B:g}
let bhigh = vb + {SWEEP_B:g}
set alow = $&alow
set ahigh = $&ahigh
set blow = $&blow
set bhigh = $&bhigh
alter vfa dc = $&va
alter vfb dc = $&vb
alter rfa = 1e-3
alter rfb = 1e-3
op
""" + IREF + """\
let ihold = abs(i(vfa)) + abs(i(vfb))
echo "probe ihold $&ihold"
alter @vfa[acmag] = 1
""" + sweep + save + f"wrdata open_a.txt {columns}\n" + """\
alter @vfa[acmag] = 0
alter @vfb[acmag] = 1
""" + sweep + save + f"wrdata open_b.txt {columns}\n"
            + f"dc vfb $blow $bhigh {SWEEP_STEP:g}\n" + currents + "wrdata sweep_b.txt ia ib bp lp\n"
            + f"dc vfa $alow $ahigh {SWEEP_STEP:g}\n" + currents + "wrdata sweep_a.txt ia ib bp lp\n"
            + ".endc\n.end\n")
    probes = run.simulate("open", text)
    guard.check_iref(abs(probes["iref"]) * 1e6, run.corner.process, run.corner.res, run.corner.temp)
    if probes["ihold"] > 1e-6:
        raise MeasureError(f"the held nodes carry {probes['ihold']:g} A: not at their own levels")
    names = columns.split()
    drive_a = read_table(run.folder / "open_a.txt", ["frequency"] + names)
    drive_b = read_table(run.folder / "open_b.txt", ["frequency"] + names)
    frequency = drive_a["frequency"]
    sweep = {
        "y_aa": drive_a["iar"] + 1j * drive_a["iai"], "y_ba": drive_a["ibr"] + 1j * drive_a["ibi"],
        "y_ab": drive_b["iar"] + 1j * drive_b["iai"], "y_bb": drive_b["ibr"] + 1j * drive_b["ibi"],
    }
    loop, centre = extract.predict(frequency, sweep)
    bp = drive_b["bpr"] + 1j * drive_b["bpi"]
    lp = drive_a["lpr"] + 1j * drive_a["lpi"]
    figures = dict(loop, vb0=probes["vb"],
                   k=extract.copy_ratio(frequency, bp, loop["gs2"], centre),
                   m=extract.copy_ratio(frequency, lp, loop["gm1"], centre),
                   tbp=extract.excess_lag(frequency, bp, centre),
                   tlp=extract.excess_lag(frequency, lp, centre))
    omega = 2 * np.pi * centre
    slopes = {
        "m1": loop["gm1"], "m2": loop["gs2"],
        "lp": figures["m"] * loop["gm1"] * np.hypot(1, omega * figures["tlp"]),
        "bp": figures["k"] * loop["gs2"] * np.hypot(1, omega * figures["tbp"]),
    }
    figures.update(device_laws(run.folder, probes["va"], probes["vb"], slopes), va=probes["va"])
    # B's conductance beside M2 and the BP copy, which the laws carry
    figures["gb"] = loop["gb"] - slopes["m2"] - slopes["bp"]
    return figures, centre, slopes


def device_laws(folder, va, vb, slopes):
    """Each device's law from the DC sweeps, stretched to its slope at f0."""
    columns = ["v-sweep", "ia", "ib", "bp", "lp"]
    sweep_b = read_table(folder / "sweep_b.txt", columns)
    sweep_a = read_table(folder / "sweep_a.txt", columns)
    swing_b = sweep_b["v-sweep"] - vb
    swing_a = sweep_a["v-sweep"] - va
    # M2 and M1 are read as changes of the held nodes' currents, so their quiescent currents
    # are the currents that they lose at cut-off, at the far end of each sweep
    devices = {
        "m1": (swing_a, sweep_a["ib"] - sweep_a["ib"].min()),
        "lp": (swing_a, np.abs(sweep_a["lp"])),
        "m2": (-swing_b[::-1], (sweep_b["ia"] - sweep_b["ia"].min())[::-1]),
        "bp": (-swing_b[::-1], np.abs(sweep_b["bp"])[::-1]),
    }
    figures = {"ga": extract.local_slope(swing_a, sweep_a["ia"])}
    for name, (swing, current) in devices.items():
        law, error = extract.fit_drain(swing, current)
        figures[f"{name}_fit_pct"] = 100 * error
        figures[f"{name}_dc_slope"] = extract.drain_slope(law)
        law = extract.rescale_drain(law, slopes[name])
        figures.update({f"{name}_{key}": value for key, value in law.items()})
    return figures


def copy_distortion(run, figures, frequency):
    """BP's second harmonic with B driven by a sine at f0 and A held, and the cascode exponent
    that gives it."""
    top = open_top(run.folder)
    step = 1 / (frequency * 200)
    text = ("* viobiq open loop: the BP copy driven from B at f0\n"
            + run.includes(run.netlist, top) + run.supplies()
            + "xdut VDD 0 EN IN BP LP NA viobiq_open\n"
            + f"vfa FA 0 dc {figures['va']:.8g}\nrfa FA NA 1e-3\n"
            + f"vfb FB 0 dc {figures['vb0']:.8g} sin({figures['vb0']:.8g} {COPY_SWING:g} "
            + f"{frequency:.6g})\nrfb FB IN 1e-3\n" + LOADS + CONTROL_START
            + f"tran {step:.4g} {100e-9 + THD_PERIODS / frequency:.4g} 0 {step:.4g}\n"
            + "let ibp = i(vsensebp)\nwrdata copy.txt ibp\n.endc\n.end\n")
    run.simulate("copy", text)
    wave = read_table(run.folder / "copy.txt", ["time", "ibp"])
    start = wave["time"][-1] - THD_PERIODS / frequency
    args = (wave["time"], wave["ibp"], frequency, start, THD_PERIODS)
    target = tone.amplitude(*args, harmonic=2) / tone.amplitude(*args)
    law = {key: figures[f"bp_{key}"] for key in extract.DRAIN_NAMES}
    return extract.copy_exponent(law, COPY_SWING, frequency, figures["tbp"], target), target


# model

MODEL_KEYS = ("gb", "ga", "c1", "c2", "cab", "cba", "tbp", "tlp", "vb0", "iq", "gout_bp", "gout_lp",
              "voutsat_bp", "voutsat_lp", "vbp0", "vlp0", "bp_gamma", "ven", "ven_width", "delay", "tau", "goff") + tuple(
    f"{device}_{key}" for device in ("m1", "lp", "m2", "bp") for key in extract.DRAIN_NAMES)


def model_deck(run, parameters, level, source, analysis, supplies=None):
    card = " ".join(f"{key}={parameters[key]:.8g}" for key in MODEL_KEYS)
    return (f"* viobiq Verilog-A model\n.control\npre_osdi {OSDI}\n.endc\n" + run.includes()
            + (supplies or run.supplies()) + "nmodel VDD 0 EN IN BP LP viobiq_card\n"
            + f".model viobiq_card viobiq {card}\n" + source
            + f"rsource IN VQ 20k\nvq VQ 0 {level:.6g}\n" + LOADS + CONTROL_START + analysis
            + ".endc\n.end\n")


def model_response(run, parameters, level):
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI}: no such file (make model)")
    run.simulate("model_ac", model_deck(run, parameters, level, "iin 0 IN dc 0 ac 1\n",
                                        "op\n" + AC_ANALYSIS.format(name="model_ac")))
    return read_response(run.folder / "model_ac.txt")


def model_thd(run, parameters, level, fdrive):
    source = f"iin 0 IN dc 0 sin(0 0 {fdrive:.6g})\n"
    run.simulate("model_thd", model_deck(run, parameters, level, source,
                                         thd_analysis(fdrive, "model_")))
    return read_thd(run.folder, fdrive, "model_")


def model_wake(run, parameters, level, fdrive, name):
    source = f"iin 0 IN dc 0 sin(0 {WAKE_INPUT_A:g} {fdrive:.6g})\n"
    analysis = wake_analysis(fdrive).format(probes="") + f"wrdata {name}.txt ibp en\n"
    run.simulate(name, model_deck(run, parameters, level, source, analysis, run.wake_source()))
    wave = read_table(run.folder / f"{name}.txt", ["time", "ibp", "en"])
    return wake_time(wave, fdrive, run.corner.vdd)[0]


def fit_lag(run, parameters, level, fdrive, target):
    """The bias lines' lag that gives the circuit's wake-up time, the start delay held."""
    parameters = dict(parameters)
    remaining = max(target - parameters["delay"], 5e-9)
    parameters["tau"] = remaining / 3
    best = None
    for step in range(WAKE_STEPS):
        result = model_wake(run, parameters, level, fdrive, f"model_wake{step}")
        if best is None or abs(result - target) < abs(best[1] - target):
            best = (parameters["tau"], result)
        if abs(result / target - 1) < 0.01:
            break
        ratio = remaining / max(result - parameters["delay"], 1e-9)
        parameters["tau"] = min(max(parameters["tau"] * ratio, 1e-9), 1e-6)
    parameters["tau"] = best[0]
    return parameters, best[1]


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        run = Run(os.environ)
        whole = circuit(run)
        level, fdrive = whole["level"], whole["fdrive"]
        loop, predicted, slopes = open_loop(run)
        loop["bp_gamma"], copy_hd2 = copy_distortion(run, loop, predicted)
        outputs = pins(run, whole)
        circuit_distortion = circuit_thd(run, level, fdrive)
        wake_circuit, start = circuit_wake(run, level, fdrive)

        parameters = {key: loop[key] for key in MODEL_KEYS if key in loop}
        parameters.update(outputs, iq=whole["iq"], vbp0=whole["vbp"], vlp0=whole["vlp"],
                          delay=start, tau=100e-9)
        parameters, wake_model = fit_lag(run, parameters, level, fdrive, wake_circuit)
        response = model_response(run, parameters, level)
        model_distortion = model_thd(run, parameters, level, fdrive)
        centre = whole["f0"]
        band = (centre / 10, 3 * centre)
        bp_errors = extract.response_errors(whole["frequency"], whole["bp"], response["bp"], *band)
        lp_errors = extract.response_errors(whole["frequency"], whole["lp"], response["lp"], *band)
        bp_phase = extract.phase_error(whole["frequency"], whole["bp"], response["bp"], centre)
        lp_phase = extract.phase_error(whole["frequency"], whole["lp"], response["lp"], centre)
    except (MeasureError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    figures = {
        "f0_err_pct": extract.error_pct(response["f0"], whole["f0"]),
        "q_err_pct": extract.error_pct(response["q"], whole["q"]),
        "gain_err_db": abs(response["gain_db"] - whole["gain_db"]),
        "bp_mag_err_db": bp_errors[0], "bp_phase_err_deg": bp_errors[1],
        "lp_mag_err_db": lp_errors[0], "lp_phase_err_deg": lp_errors[1],
        "bp_phase_f0_err_deg": bp_phase, "lp_phase_f0_err_deg": lp_phase,
        "wake_err_pct": extract.error_pct(wake_model, wake_circuit),
    }
    for case in thd_cases(fdrive):
        name = case["name"]
        figures[f"{name}_err_db"] = abs(model_distortion[name] - circuit_distortion[name])
    for output in ("bp", "lp"):
        figures[f"{output}_thd_err_db"] = max(figures[f"thd_{output}_{level * 1e6:g}_err_db"]
                                              for level in THD_LEVELS_A)
    figures.update({
        "model_f0_mhz": response["f0"] / 1e6, "circuit_f0_mhz": whole["f0"] / 1e6,
        "predicted_f0_mhz": predicted / 1e6, "model_q": response["q"], "circuit_q": whole["q"],
        "model_wake_ns": wake_model * 1e9, "circuit_wake_ns": wake_circuit * 1e9,
        "start_ns": parameters["delay"] * 1e9, "tau_ns": parameters["tau"] * 1e9,
    })
    for case in thd_cases(fdrive):
        figures[f"circuit_{case['name']}_dbc"] = circuit_distortion[case["name"]]
        figures[f"model_{case['name']}_dbc"] = model_distortion[case["name"]]
    figures.update({
        "gm1_ms": loop["gm1"] * 1e3, "gs2_ms": loop["gs2"] * 1e3, "k": loop["k"], "m": loop["m"],
        "c1_ff": parameters["c1"] * 1e15, "c2_ff": parameters["c2"] * 1e15,
        "tbp_ps": parameters["tbp"] * 1e12, "tlp_ps": parameters["tlp"] * 1e12,
        "ven": parameters["ven"], "bp_gamma": parameters["bp_gamma"],
        "copy_hd2_dbc": 20 * np.log10(copy_hd2),
    })
    for device in ("m1", "lp", "m2", "bp"):
        figures[f"{device}_fit_pct"] = loop[f"{device}_fit_pct"]

    record = dict(parameters, level=level, fdrive=fdrive)
    (run.folder / "parameters.txt").write_text(
        "".join(f"{key} {value:.8g}\n" for key, value in record.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
