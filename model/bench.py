"""The model bench: block figures of the circuit at one corner, then the model run at them.

The whole circuit's own AC, THD drive and enable step run beside the open-loop benches, so that the
model's f0, Q, gain and THD can be set against the circuit's at the same corner.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError, ac, guard, tone
from meas.post import INPUT_THD_A, Corner
from meas.waves import read_table
from model import extract

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "viobiq.osdi"
THD_PERIODS = 20
FIT_STEPS = 6
ENABLE_AT = 50e-9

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
    text = ("* viobiq whole circuit: AC and the THD drive\n" + run.includes(run.netlist, top)
            + run.supplies() + "xdut VDD 0 EN IN BP LP viobiq\n" + REFERENCE_COPY
            + "iin 0 IN dc 0 ac 1 sin(0 0 150meg)\nrsource IN VQ 20k\nvq VQ 0 0.4\n" + LOADS
            + CONTROL_START + LEVEL + IREF + f"""\
let ibp0 = i(vsensebp)
let ilp0 = i(vsenselp)
let idd = i(vdd)
echo "probe ibp0 $&ibp0"
echo "probe ilp0 $&ilp0"
echo "probe idd $&idd"
ac dec 400 1e6 1e10
let bp = mag(i(vsensebp))
let lp = mag(i(vsenselp))
wrdata ac.txt bp lp
meas ac fdrive max_at bp
echo "probe fdrive $&fdrive"
let tstop = 100e-9 + {THD_PERIODS} / fdrive
let tmax = 1 / (fdrive * 200)
alter @iin[sin] = [ 0 {INPUT_THD_A} $&fdrive ]
tran $&tmax $&tstop 0 $&tmax
let ibp = i(vsensebp)
wrdata thd.txt ibp
.endc
.end
""")
    probes = run.simulate("circuit", text)
    guard.check_iref(abs(probes["iref"]) * 1e6, run.corner.process, run.corner.res, run.corner.temp)
    table = read_table(run.folder / "ac.txt", ["frequency", "bp", "lp"])
    centre, top = ac.peak(table["frequency"], table["bp"])
    wave = read_table(run.folder / "thd.txt", ["time", "ibp"])
    harmonics = tone_levels(wave, probes["fdrive"])
    return {
        "f0": centre, "q": ac.quality(table["frequency"], table["bp"]),
        "gain_db": 20 * np.log10(top), "fdrive": probes["fdrive"], "level": probes["level"],
        "ibp0": abs(probes["ibp0"]), "ilp0": abs(probes["ilp0"]),
        "iq": abs(probes["idd"]) - abs(probes["ibp0"]) - abs(probes["ilp0"]), **harmonics,
    }


def tone_levels(wave, frequency):
    """HD2, HD3 and THD in dBc over the last whole periods."""
    start = wave["time"][-1] - THD_PERIODS / frequency
    args = (wave["time"], wave["ibp"], frequency, start, THD_PERIODS)
    fundamental = tone.amplitude(*args)
    if not fundamental > 0:
        raise MeasureError("no fundamental at BP")
    return {
        "hd2_db": 20 * np.log10(tone.amplitude(*args, harmonic=2) / fundamental),
        "hd3_db": 20 * np.log10(tone.amplitude(*args, harmonic=3) / fundamental),
        "thd_db": tone.thd_dbc(*args),
        "fundamental": fundamental,
    }


def enable_step(run, level):
    """BP's quiescent current after EN rises, with the mixer quiet."""
    top = ROOT / "spice" / "viobiq.spice"
    text = ("* viobiq whole circuit: EN step\n" + run.includes(run.netlist, top)
            + run.supplies(f"pulse(0 {{vdd}} {ENABLE_AT - 0.5e-9:g} 1n 1n 10u 20u)")
            + "xdut VDD 0 EN IN BP LP viobiq\n"
            + f"iin 0 IN dc 0\nrsource IN VQ 20k\nvq VQ 0 {level:.6g}\n" + LOADS + CONTROL_START
            + """\
tran 0.5n 1.5u 0 0.5n
let ibp = i(vsensebp)
wrdata wake.txt ibp
.endc
.end
""")
    run.simulate("enable", text)
    wave = read_table(run.folder / "wake.txt", ["time", "ibp"])
    return enable_tau(wave["time"], np.abs(wave["ibp"]), ENABLE_AT)


def enable_tau(time, current, start, share=0.9):
    """Time constant of a first-order rise that reaches share of the final current when this one does."""
    final = float(np.mean(current[time >= time[-1] - 100e-9]))
    if not final > 0:
        raise MeasureError("the output draws no current after EN rises")
    above = np.nonzero((current >= share * final) & (time > start))[0]
    if above.size == 0:
        raise MeasureError("the output current never reaches its final value")
    # last entry into the band, so that an overshoot is not read as settled
    outside = np.nonzero((np.abs(current - final) > (1 - share) * final) & (time > start))[0]
    index = outside[-1] + 1 if outside.size else above[0]
    if index >= time.size:
        raise MeasureError("the output current is still moving at the end of the run")
    return float((time[index] - start) / np.log(1 / (1 - share)))


# open loop

def open_loop(run):
    top = open_top(run.folder)
    sweep = "ac dec 100 1e7 1e9\n"
    save = ("let ia = -i(vfa)\nlet ib = -i(vfb)\nlet bp = i(vsensebp)\nlet lp = i(vsenselp)\n"
            "let iar = real(ia)\nlet iai = imag(ia)\nlet ibr = real(ib)\nlet ibi = imag(ib)\n"
            "let bpr = real(bp)\nlet bpi = imag(bp)\nlet lpr = real(lp)\nlet lpi = imag(lp)\n")
    columns = "iar iai ibr ibi bpr bpi lpr lpi"
    text = ("* viobiq open loop: nodes A and B held at their own levels\n"
            + run.includes(run.netlist, top) + run.supplies()
            + "xdut VDD 0 EN IN BP LP NA viobiq_open\n" + REFERENCE_COPY
            + "vfa FA 0 dc 0 ac 0\nrfa FA NA 1e12\nvfb FB 0 dc 0 ac 0\nrfb FB IN 1e12\n" + LOADS
            + CONTROL_START + """\
op
let va = v(na)
let vb = v(in)
echo "probe va $&va"
echo "probe vb $&vb"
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
""" + sweep + save + f"wrdata open_b.txt {columns}\n.endc\n.end\n")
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
    figures, centre = extract.predict(frequency, sweep)
    figures["k"] = extract.copy_ratio(frequency, drive_b["bpr"] + 1j * drive_b["bpi"],
                                      figures["gs2"], centre)
    figures["m"] = extract.copy_ratio(frequency, drive_a["lpr"] + 1j * drive_a["lpi"],
                                      figures["gm1"], centre)
    figures["vb0"] = probes["vb"]
    return figures, centre


# model

def model(run, parameters, level, fdrive, name, transient):
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI}: no such file (make model)")
    card = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    analysis = f"""\
alter @iin[sin] = [ 0 {INPUT_THD_A} {fdrive:.6g} ]
tran {1 / (fdrive * 200):.4g} {100e-9 + THD_PERIODS / fdrive:.4g} 0 {1 / (fdrive * 200):.4g}
let ibp = i(vsensebp)
wrdata {name}_thd.txt ibp
""" if transient else """\
ac dec 400 1e6 1e10
let bp = mag(i(vsensebp))
let lp = mag(i(vsenselp))
wrdata model_ac.txt bp lp
"""
    text = (f"* viobiq Verilog-A model\n.control\npre_osdi {OSDI}\n.endc\n" + run.includes()
            + run.supplies() + "nmodel VDD 0 EN IN BP LP viobiq_card\n"
            + f".model viobiq_card viobiq {card}\n"
            + f"iin 0 IN dc 0 ac 1 sin(0 0 150meg)\nrsource IN VQ 20k\nvq VQ 0 {level:.6g}\n"
            + LOADS + CONTROL_START + "op\n" + analysis + ".endc\n.end\n")
    run.simulate(name, text)
    if transient:
        return tone_levels(read_table(run.folder / f"{name}_thd.txt", ["time", "ibp"]), fdrive)
    table = read_table(run.folder / "model_ac.txt", ["frequency", "bp", "lp"])
    centre, top = ac.peak(table["frequency"], table["bp"])
    return {"f0": centre, "q": ac.quality(table["frequency"], table["bp"]),
            "gain_db": 20 * np.log10(top)}


def fit_distortion(run, parameters, target, level, fdrive):
    """Second-order term and compression current that give the circuit's HD2 and HD3."""
    parameters = dict(parameters)
    parameters["a2"] = 0.1 / parameters["ic"] if parameters["a2"] == 0 else parameters["a2"]
    result = None
    for step in range(FIT_STEPS):
        result = model(run, parameters, level, fdrive, f"fit{step}", transient=True)
        parameters["a2"] = extract.scale_second_order(parameters["a2"], target["hd2_db"],
                                                      result["hd2_db"])
        parameters["ic"] = min(max(extract.scale_compression(parameters["ic"], target["hd3_db"],
                                                             result["hd3_db"]), 20e-6), 20e-3)
    result = model(run, parameters, level, fdrive, "fit", transient=True)
    return parameters, result


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        run = Run(os.environ)
        whole = circuit(run)
        loop, predicted = open_loop(run)
        tau = enable_step(run, whole["level"])

        parameters = {name: loop[name] for name in ("gm1", "gs2", "gb", "ga", "c1", "c2", "cab", "cba",
                                                    "k", "m", "vb0")}
        parameters.update(ibp0=whole["ibp0"], ilp0=whole["ilp0"], iq=whole["iq"], tau=tau,
                          ic=1e-3, a2=0.0)
        parameters, distortion = fit_distortion(run, parameters, whole, whole["level"],
                                                whole["fdrive"])
        response = model(run, parameters, whole["level"], whole["fdrive"], "model", transient=False)
    except (MeasureError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    figures = {
        "f0_err_pct": extract.error_pct(response["f0"], whole["f0"]),
        "q_err_pct": extract.error_pct(response["q"], whole["q"]),
        "gain_err_db": abs(response["gain_db"] - whole["gain_db"]),
        "thd_fit_err_db": abs(distortion["thd_db"] - whole["thd_db"]),
        "model_f0_mhz": response["f0"] / 1e6,
        "circuit_f0_mhz": whole["f0"] / 1e6,
        "predicted_f0_mhz": predicted / 1e6,
        "model_q": response["q"],
        "circuit_q": whole["q"],
        "gm1_ms": parameters["gm1"] * 1e3,
        "gs2_ms": parameters["gs2"] * 1e3,
        "gb_ms": parameters["gb"] * 1e3,
        "c1_ff": parameters["c1"] * 1e15,
        "c2_ff": parameters["c2"] * 1e15,
        "k": parameters["k"],
        "m": parameters["m"],
        "ic_ua": parameters["ic"] * 1e6,
        "a2_per_ma": parameters["a2"] * 1e-3,
        "tau_ns": parameters["tau"] * 1e9,
    }
    record = dict(parameters, level=whole["level"], fdrive=whole["fdrive"])
    (run.folder / "parameters.txt").write_text(
        "".join(f"{key} {value:.6g}\n" for key, value in record.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
