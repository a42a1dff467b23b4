# ----------------------------------------------------------------------------
# plots.py                 Datasheet curves from a sign-off run
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from matin import measure, spectrum  # noqa: E402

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
    _finish(figure, magnitude, phase, "|A| (dB)", "OTA gain in integrator1, loop open at the gates (bench ota_ac)", target)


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
    _finish(figure, magnitude, phase, "|T| (dB)", "Loop gains, integrators and DACs extracted (bench stability)", target)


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
    states.set_title("Modulator at +0.5 of full scale, tt, core extracted (dc_accuracy)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def _model_sndr(runs, corner):
    log = (runs / "model" / corner / "command.log").read_text()
    values = [line.split("=")[1] for line in log.splitlines() if line.startswith("sndr_db =")]
    if len(values) != 1:
        raise measure.BadData(f"the model log at {corner} prints sndr_db {len(values)} times")
    return float(values[0])


def model_spectrum(runs, target):
    worst, worst_db = spectrum.worst_sndr({corner: _model_sndr(runs, corner) for corner in CORNERS})
    bits = np.loadtxt(runs / "model" / worst / "model_bits.txt")
    power = spectrum.power_spectrum(spectrum.bipolar(bits))
    frequency = np.arange(len(power)) * spectrum.RATE / len(bits)
    figure, axis = plt.subplots(figsize=(6, 3.8))
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), "k", linewidth=0.5)
    axis.axvline(spectrum.BAND, color="C3", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_ylim(-160, 5)
    axis.set_title(f"Model spectrum at -6 dBFS, {worst} corner, {worst_db:.1f} dB SNDR (bench model)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def sndr_levels(long_runs, target):
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for corner in CORNERS:
        table = np.loadtxt(long_runs / "model_levels" / corner / "levels.txt")
        axis.plot(table[:, 0], table[:, 1], STYLE[corner], marker="o", markersize=3, label=corner)
    axis.axhline(70, color="grey", linewidth=0.5)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 20 kHz (dB)")
    axis.set_title("Model SNDR against input level (make model-long)", fontsize=9)
    axis.legend()
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(argv):
    runs = Path(argv[0] if argv else "build/signoff/matin/spec")
    folder = Path(argv[1] if len(argv) > 1 else "doc/plots")
    folder.mkdir(parents=True, exist_ok=True)
    ota_gain(runs, folder / "ota_gain.png")
    loop_gain(runs, folder / "loop_gain.png")
    modulator(runs, folder / "modulator_tt.png")
    model_spectrum(runs, folder / "model_spectrum.png")
    if len(argv) > 2:
        sndr_levels(Path(argv[2]), folder / "sndr_levels.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
