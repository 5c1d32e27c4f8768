import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import SizingError
from .kit import CORNERS, SPICEINIT, SWEEP_SETS, model_header

W_REF = 10.0
VGS_START, VGS_STOP, VGS_STEP = 0.2, 1.8, 0.025
VDS_VALUES = (0.0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 1.8)
# two lengths, to split the contact heads from the body of the strip
RES_LENGTHS = (20.0, 80.0)
RES_CURRENT = 10e-6
MAX_JOBS = 4

COLUMNS = ("l", "w", "vsb", "vgs", "vds", "ids", "gm", "gds", "gmbs",
           "cgg", "cgs", "cgd", "cdb", "csb", "vdsat", "vth", "cbc")
RES_COLUMNS = ("l", "w", "i", "v", "r")
CAP_COLUMNS = ("polarity", "l", "w", "v", "c")
SAVED = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo",
         "capbd", "capbs", "vdsat", "vth", "cbd", "cbs")


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    fit_lengths: tuple
    held_lengths: tuple = ()
    vsb_values: tuple = (0.0,)
    widths: tuple = (W_REF,)

    @property
    def lengths(self):
        return tuple(sorted(self.fit_lengths + self.held_lengths))

    @property
    def instances(self):
        return [(length, width) for width in self.widths for length in self.lengths]


# 0.3, 0.6, 1.2 and 2.5 um stay out of the fit and serve as held-out points.
# Narrow nfet fingers sit in other model bins and carry up to 20% less current per um at
# L = 0.15 um, so the nfet is also swept at 1, 2 and 5 um, and the pfet at 4 um.
DEVICES = {
    "nfet_01v8": Device("nfet_01v8", 1,
                        (0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0),
                        (0.3, 0.6, 1.2, 2.5), (0.0, 0.2, 0.4, 0.6, 0.8), (1.0, 2.0, 5.0, W_REF)),
    "pfet_01v8": Device("pfet_01v8", -1,
                        (0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0),
                        (0.3, 0.6, 1.2, 2.5), widths=(4.0, W_REF)),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", -1, (0.35, 0.5, 0.7, 1.0)),
}


def junction(w):
    """Drain and source areas and contact squares of a single finger, as the kit's symbols
    give them."""
    area = w * 0.29
    perimeter = 2 * (w + 0.29)
    squares = 0.29 / w
    return (f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} "
            f"nrd={squares:.4g} nrs={squares:.4g}")


def instance_path(index, device):
    return f"@m.x{index}.msky130_fd_pr__{device.name}"


def make_deck(device, corner, raw_name):
    sign = device.polarity
    lines = [f"* {device.name} sweep at {corner.name}", model_header(corner).rstrip(),
             "vd d 0 0", "vg g 0 0", "vb b 0 0"]
    for i, (length, width) in enumerate(device.instances):
        lines.append(f"x{i} d g 0 b sky130_fd_pr__{device.name} l={length:g} w={width:g} nf=1 "
                     + junction(width))
    for i, length in enumerate(RES_LENGTHS):
        lines += [f"ir{i} 0 rtop{i} dc {RES_CURRENT:g}",
                  f"xr{i} rtop{i} 0 0 sky130_fd_pr__res_high_po_0p35 l={length:g}"]

    saves = ["v(d)", "v(b)"] + [f"v(rtop{i})" for i in range(len(RES_LENGTHS))]
    for i in range(len(device.instances)):
        saves += [f"{instance_path(i, device)}[{q}]" for q in SAVED]
    lines += [".control", "set num_threads=1", "set filetype=binary", "set appendwrite"]
    for k in range(0, len(saves), 12):
        lines.append("save " + " ".join(saves[k:k + 12]))

    # one DC sweep of VGS per (VSB, VDS) pair, appended to one raw file
    for vsb in device.vsb_values:
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for vds in VDS_VALUES:
            lines.append(f"alter vd dc = {sign * vds:g}")
            lines.append(f"dc vg {sign * VGS_START:g} {sign * VGS_STOP:g} {sign * VGS_STEP:g}")
            lines.append(f"write {raw_name}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Plots of an ngspice binary raw file, each a dict of name -> array."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: raw file missing")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise SizingError(f"{path}: no binary section after byte {position}")
        header = data[position:marker].decode("ascii", "replace").splitlines()
        fields = {}
        names = []
        in_variables = False
        for line in header:
            if in_variables:
                parts = line.split()
                if len(parts) >= 2 and parts[0].isdigit():
                    names.append(parts[1])
                    continue
                in_variables = False
            if line.startswith("Variables:"):
                in_variables = True
            elif ":" in line:
                key, value = line.split(":", 1)
                fields[key.strip()] = value.strip()
        if "complex" in fields.get("Flags", ""):
            raise SizingError(f"{path}: complex data where a DC sweep was expected")
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        if len(names) != count:
            raise SizingError(f"{path}: header lists {len(names)} of {count} variables")
        start = marker + len(b"Binary:\n")
        size = 8 * count * points
        if start + size > len(data):
            raise SizingError(f"{path}: truncated binary section")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=start)
        values = values.reshape(points, count)
        plots.append({clean_name(n): values[:, j].copy() for j, n in enumerate(names)})
        position = start + size
    return plots


def clean_name(name):
    if name[:3] in ("i(@", "v(@") and name.endswith(")"):
        return name[2:-1]
    return name


def raw_to_tables(device, plots):
    sign = device.polarity
    rows = []
    resistance = {length: [] for length in RES_LENGTHS}
    for plot in plots:
        vgs = sign * plot["v(v-sweep)"]
        vds = sign * plot["v(d)"] + 0.0
        vsb = -sign * plot["v(b)"] + 0.0
        for i, length in enumerate(RES_LENGTHS):
            resistance[length].append(plot[f"v(rtop{i})"])
        for i, (length, width) in enumerate(device.instances):
            base = instance_path(i, device)
            raw = {q: plot[f"{base}[{q}]"] for q in SAVED}
            block = np.column_stack([
                np.full_like(vgs, length), np.full_like(vgs, width), vsb, vgs, vds,
                np.abs(raw["id"]), raw["gm"], raw["gds"], raw["gmbs"],
                raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
                raw["cgso"] - raw["cgs"], raw["cgdo"] - raw["cgd"],
                raw["capbd"], raw["capbs"], np.abs(raw["vdsat"]), np.abs(raw["vth"]),
                # depletion charge under the channel, which a MOS capacitor adds to its node
                -(raw["cbd"] + raw["cbs"]),
            ])
            rows.append(block)
    table = np.vstack(rows)
    res_rows = []
    for length, voltages in resistance.items():
        voltage = float(np.median(np.concatenate(voltages)))
        res_rows.append([length, 0.35, RES_CURRENT, voltage, voltage / RES_CURRENT])
    return table, np.array(res_rows)


# Capacitor devices: the gate on the node, drain, source and body (or well) on VSS. An nfet
# there is in inversion, a pfet in accumulation. Their capacitance is read from an AC run at
# the design frequency, so Cgb counts as fully as Cgs and Cgd.
CAP_DEVICES = (("nfet_01v8", 0.5), ("nfet_01v8", 1.0), ("nfet_01v8", 2.0),
               ("pfet_01v8", 1.0), ("pfet_01v8", 2.0))
CAP_WIDTH = 10.0
CAP_FREQUENCY = 150e6
CAP_VOLTAGES = np.round(np.arange(0.0, 1.8 + 1e-9, 0.025), 4)


def make_cap_deck(corner):
    lines = [f"* capacitor devices at {corner.name}", model_header(corner).rstrip(),
             "vnode node 0 dc 0 ac 1"]
    for i, (model, length) in enumerate(CAP_DEVICES):
        lines.append(f"vs{i} node g{i} 0")
        lines.append(f"x{i} 0 g{i} 0 0 sky130_fd_pr__{model} l={length:g} w={CAP_WIDTH:g} nf=1 "
                     + junction(CAP_WIDTH))
    lines += [".control", "set num_threads=1"]
    for voltage in CAP_VOLTAGES:
        lines += [f"alter vnode dc = {voltage:g}",
                  f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}"]
        for i in range(len(CAP_DEVICES)):
            lines += [f"let c{i} = imag(i(vs{i})) / (2 * pi * {CAP_FREQUENCY:g})",
                      f'echo "cap {i} {voltage:g} $&c{i}"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_cap_log(path):
    """Rows of (polarity, l, w, v, c) from the echo lines of a capacitor deck."""
    rows = []
    for line in Path(path).read_text(errors="replace").splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == "cap":
            model, length = CAP_DEVICES[int(parts[1])]
            polarity = DEVICES[model].polarity
            rows.append((polarity, length, CAP_WIDTH, float(parts[2]), abs(float(parts[3]))))
    expected = len(CAP_DEVICES) * len(CAP_VOLTAGES)
    if len(rows) != expected:
        raise SizingError(f"{path}: {len(rows)} capacitance values, expected {expected}")
    return np.array(rows)


def run_caps(folder, corner):
    stem = f"caps_{corner.name}"
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    deck.write_text(make_cap_deck(corner))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SizingError(f"ngspice failed on {deck} (see {log})")
    write_csv(cap_csv(folder, corner.name), CAP_COLUMNS, read_cap_log(log))
    return stem


def cap_csv(folder, corner_name):
    return Path(folder) / f"caps_{corner_name}.csv"


def sweep_csv(folder, device_name, corner_name):
    return Path(folder) / f"{device_name}_{corner_name}.csv"


def res_csv(folder, corner_name):
    return Path(folder) / f"res_high_po_0p35_{corner_name}.csv"


def write_csv(path, columns, table):
    np.savetxt(path, table, delimiter=",", header=",".join(columns), comments="", fmt="%.6e")


def run_one(folder, device, corner):
    stem = f"{device.name}_{corner.name}"
    deck = folder / f"{stem}.sp"
    raw = folder / f"{stem}.raw"
    log = folder / f"{stem}.log"
    raw.unlink(missing_ok=True)
    deck.write_text(make_deck(device, corner, raw.name))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SizingError(f"ngspice failed on {deck} (see {log})")
    plots = read_raw(raw)
    expected = len(device.vsb_values) * len(VDS_VALUES)
    if len(plots) != expected:
        raise SizingError(f"{raw}: {len(plots)} sweeps, expected {expected}")
    table, res_row = raw_to_tables(device, plots)
    write_csv(sweep_csv(folder, device.name, corner.name), COLUMNS, table)
    if device.polarity > 0:
        write_csv(res_csv(folder, corner.name), RES_COLUMNS, res_row)
    raw.unlink()
    return stem


def run_sweeps(folder, corners=None, devices=None, jobs=MAX_JOBS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    corners = corners or list(SWEEP_SETS)
    devices = devices or list(DEVICES)
    tasks = [(DEVICES[d], CORNERS[c]) for c in corners for d in devices]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=min(jobs, MAX_JOBS)) as pool:
        futures = [pool.submit(run_one, folder, d, c) for d, c in tasks]
        futures += [pool.submit(run_caps, folder, CORNERS[c]) for c in corners]
        done = [f.result() for f in futures]
    return done, time.monotonic() - start
