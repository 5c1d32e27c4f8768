"""Writes doc/response.png from the ac and wake runs of `signoff run signoff/viobiq.toml`."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from meas import tone, wake
from meas.guard import read_probes
from meas.waves import read_table

RUNS = Path("build/signoff/viobiq/spec")
CORNERS = {"tt": 1.8, "slow": 1.62, "fast": 1.98}


def main():
    figure, (response, envelope) = plt.subplots(1, 2, figsize=(10, 3.6))

    for corner in CORNERS:
        data = read_table(RUNS / "ac" / corner / "ac.txt", ["frequency", "bp", "lp"])
        line, = response.semilogx(data["frequency"] / 1e6, 20 * np.log10(data["bp"]), label=f"BP {corner}")
        response.semilogx(data["frequency"] / 1e6, 20 * np.log10(data["lp"]), "--", color=line.get_color(),
                          label=f"LP {corner}")
    response.set(xlim=(10, 3000), ylim=(-40, 5), xlabel="frequency (MHz)", ylabel="current gain (dB)",
                 title="IN to the BP and LP loads")
    response.grid(True, which="both", alpha=0.3)
    response.legend(fontsize=7, ncol=2)

    for corner, vdd in CORNERS.items():
        folder = RUNS / "wake" / corner
        drive = read_probes(folder / "run.log")["fdrive"]
        data = read_table(folder / "tran.txt", ["time", "ibp", "en"])
        enable = wake.rising_edge(data["time"], data["en"], vdd / 2)
        ends, amplitudes = tone.cycle_amplitudes(data["time"], data["ibp"], drive, enable, data["time"][-1])
        envelope.plot((ends - enable) * 1e9, 20 * np.log10(amplitudes / 2e-6), label=corner)
    envelope.set(xlim=(0, 1000), ylim=(-8, 3), xlabel="time after EN rises (ns)",
                 ylabel="BP amplitude per cycle (dB)", title="wake-up, 2 uA peak at f0")
    envelope.grid(True, alpha=0.3)
    envelope.legend(fontsize=7)

    figure.tight_layout()
    figure.savefig("doc/response.png", dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
