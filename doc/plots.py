# Datasheet plots

import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FS = 2.048e6
BAND = 8000.0
RECORD = 2 ** 16
WINDOW = (0.35875, 0.48829, 0.14128, 0.01168)


def bits(path):
    values = [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return 2.0 * np.array([int(v) for v in values], dtype=float) - 1.0


def spectrum_plot(record, signal_bin, sndr_db, out):
    # The record's lead cycles come before its measured span
    samples = bits(record)[-RECORD:]
    n = len(samples)
    k = np.arange(n)
    window = sum(c * (-1) ** i * np.cos(2 * np.pi * i * k / n) for i, c in enumerate(WINDOW))

    # Scale so that a full-scale sine's peak bin reads 0 dBFS
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    full_scale = (n * WINDOW[0] / 2) ** 2
    power_dbfs = 10 * np.log10(power / full_scale + 1e-30)
    frequency = np.arange(len(power)) * FS / n

    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.semilogx(frequency[1:], power_dbfs[1:], linewidth=0.5, color="#1f4e79")
    axes.axvspan(frequency[1], BAND, color="#f4cccc", alpha=0.4, label="8 kHz band")
    axes.set_xlim(frequency[1], FS / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(f"Model at tt, -6 dBFS at {signal_bin * FS / n:.0f} Hz, 2^16 samples, Blackman-Harris: SNDR {sndr_db:.1f} dB",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def decimated_plot(record, ratio, band, signal_bin, sndr_db, out):
    # Take the samples the bench measured, the last 2^16 / R, in units of full scale (R^3)
    values = [int(line) for line in record.read_text().split()]
    n = RECORD // ratio
    if len(values) < n:
        sys.exit(f"plots: {record} holds {len(values)} samples, {n} needed")
    samples = np.array(values[-n:], dtype=float) / ratio ** 3
    k = np.arange(n)
    window = sum(c * (-1) ** i * np.cos(2 * np.pi * i * k / n) for i, c in enumerate(WINDOW))
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    full_scale = (n * WINDOW[0] / 2) ** 2
    power_dbfs = 10 * np.log10(power / full_scale + 1e-30)
    rate = FS / ratio
    frequency = np.arange(len(power)) * rate / n

    figure, axes = plt.subplots(figsize=(7, 3.4), dpi=100)
    axes.semilogx(frequency[1:], power_dbfs[1:], linewidth=0.6, color="#1f4e79")
    axes.axvspan(frequency[1], band, color="#f4cccc", alpha=0.4, label=f"{band / 1000:.0f} kHz band")
    axes.set_xlim(frequency[1], rate / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(f"sinc3 output at R = {ratio} ({rate / 1000:.0f} kS/s), model at tt, -6 dBFS at "
                   f"{signal_bin * FS / RECORD:.0f} Hz, {n} samples: SNDR {sndr_db:.1f} dB", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def transfer_plot(sweep, transistor_levels, out):
    data = np.loadtxt(sweep)
    level, decoded = data[:, 0], data[:, 1]
    slope, offset = np.polyfit(level, decoded, 1)
    inl = 100 * (decoded - (slope * level + offset))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), dpi=100, sharex=True)
    upper.plot(level, decoded, ".-", markersize=3, linewidth=0.7, color="#1f4e79", label="model at tt, 8192 cycles a level")
    if transistor_levels:
        points = np.array(transistor_levels)
        upper.plot(points[:, 0], points[:, 1], "o", color="#cc0000", markersize=6, fillstyle="none",
                   label="transistors at tt, 128-cycle decoder")
    upper.set_ylabel("decoded level (FS)")
    upper.grid(True, linewidth=0.3)
    upper.legend(fontsize=8)
    lower.plot(level, inl, ".-", markersize=3, linewidth=0.7, color="#1f4e79")
    lower.set_xlabel("differential input (FS)")
    lower.set_ylabel("INL (% FS)")
    lower.set_title(f"model INL about its best-fit line (gain {slope:.5f}, offset {100 * offset:+.4f}% FS): "
                    f"{np.max(np.abs(inl)):.3f}% FS at most", fontsize=9)
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")
    return np.max(np.abs(inl))


def psrr_plot(signal_file, supply_file, out):
    signal = np.loadtxt(signal_file)
    supply = np.loadtxt(supply_file)
    psrr = 20 * np.log10(signal[:, 1] / supply[:, 1])

    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.semilogx(signal[:, 0], psrr, color="#1f4e79", label="held first integrator, extracted, tt")
    axes.axhline(45, color="#cc0000", linewidth=0.8, linestyle="--", label="specification, 45 dB")
    axes.axhline(55, color="#cc7700", linewidth=0.8, linestyle=":", label="stretch, 55 dB")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    # Room below the limit and above the curve, wherever the curve lies
    axes.set_ylim(40, 5 * np.ceil((psrr.max() + 3) / 5))
    axes.set_title("First OTA differential PSRR in integrating-phase feedback, nominal devices", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main():
    run, sweep, dc_log, doc = (pathlib.Path(a) for a in sys.argv[1:5])
    log = (run / "command.log").read_text()
    match = re.search(r"model: sndr_161_5 reads ([-0-9.]+) dB SNDR", log)
    if not match:
        sys.exit(f"plots: no SNDR of record sndr_161_5 in {run / 'command.log'}")
    spectrum_plot(run / "sndr_161_5.txt", 161, float(match.group(1)), doc / "model_spectrum.png")

    for name, signal_bin, band, ratio, out in (("sndr_161_5", 161, "8k", 32, "decimated_8k.png"),
                                               ("sndr_31_9", 31, "4k", 64, "decimated_4k.png")):
        found = re.search(rf"model: {name} in the {band} band reads [-0-9.]+ dB from its bits, ([-0-9.]+) dB decimated", log)
        if not found:
            sys.exit(f"plots: no decimated SNDR of record {name} in the {band} band in {run / 'command.log'}")
        decimated_plot(run / f"{name}.{band}.samples", ratio, 1000.0 * int(band[:-1]), signal_bin,
                       float(found.group(1)), doc / out)

    levels = []
    text = dc_log.read_text()
    for name, value in (("minus0p5", -0.5), ("0p0", 0.0), ("0p5", 0.5)):
        found = re.search(rf"^level_{name} = ([-0-9.eE+]+)$", text, re.M)
        if not found:
            sys.exit(f"plots: no level_{name} in {dc_log}")
        levels.append((value, float(found.group(1))))
    transfer_plot(sweep, levels, doc / "dc_transfer.png")
    psrr_plot(run / "signal_sweep.txt", run / "supply_sweep.txt", doc / "psrr.png")


if __name__ == "__main__":
    main()
