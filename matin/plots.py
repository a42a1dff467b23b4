# ----------------------------------------------------------------------------
# plots.py                 Datasheet curves from a sign-off run
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from matin import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")
STYLE   = {"tt": "C0", "slow": "C3", "fast": "C2"}


def _finish(figure, magnitude, phase, label, title, target):
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel(label)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(title)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def ota_gain(runs, target):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for corner in CORNERS:
        frequency, response = measure.read_complex(runs / "ota_ac" / corner / "ota_ac.txt")
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(response)), STYLE[corner], label=corner)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(response))), STYLE[corner])
    magnitude.legend()
    _finish(figure, magnitude, phase, "|A| (dB)", "OTA gain in integrator1, extracted (bench ota_ac)", target)


def loop_gain(runs, target):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for stage, line in ((1, "-"), (2, "--")):
        for corner in CORNERS:
            frequency, tv, ti = measure.read_pair(runs / "stability" / corner / f"loop{stage}.txt")
            loop = measure.middlebrook(tv, ti)
            label = f"integrator{stage} {corner}"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop)), STYLE[corner], linestyle=line, label=label)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), STYLE[corner], linestyle=line)
    magnitude.legend(fontsize=7, ncol=2)
    _finish(figure, magnitude, phase, "|T| (dB)", "Loop gains, integrator1 extracted, integrator2 schematic (bench stability)", target)


def modulator(runs, target):
    table = measure.read_table(runs / "dc_accuracy" / "tt_vin_fs_0.5" / "modulator.txt", 14)
    time, clock, reset_n, bitstream, x1p, x1n, x2p, x2n = [table[:, 0]] + [table[:, column] for column in range(1, 14, 2)]
    microseconds = time * 1e6
    figure, (states, bits) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), gridspec_kw={"height_ratios": [3, 1]})
    states.plot(microseconds, (x1p - x1n) * 1e3, label="x1")
    states.plot(microseconds, (x2p - x2n) * 1e3, label="x2")
    states.set_ylabel("differential state (mV)")
    states.legend()
    bits.plot(microseconds, bitstream, "k", linewidth=0.6)
    bits.plot(microseconds, reset_n, "C3", linewidth=0.8)
    bits.set_ylabel("bs, rst_n (V)")
    bits.set_xlabel("time (us)")
    states.set_title("Modulator at +0.5 of full scale, tt, integrator1 extracted (bench dc_accuracy)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(argv):
    runs = Path(argv[0] if argv else "build/signoff/matin/spec")
    folder = Path(argv[1] if len(argv) > 1 else "doc/plots")
    folder.mkdir(parents=True, exist_ok=True)
    ota_gain(runs, folder / "ota_gain.png")
    loop_gain(runs, folder / "loop_gain.png")
    modulator(runs, folder / "modulator_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
