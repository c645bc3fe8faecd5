"""Record plots."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE = (6.0, 3.6)
RESOLUTION = 100


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=RESOLUTION)
    plt.close(figure)


def sndr_against(values, rows, label, path):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(values, [row["sndr"] for row in rows], "o-", label="all noise")
    axes.plot(values, [row["sndr_quiet"] for row in rows], "s--", label="noise off")
    axes.set_xlabel(label)
    axes.set_ylabel("SNDR over 31.25 kHz (dB)")
    axes.grid(True, alpha=0.4)
    axes.legend()
    save(figure, path)


def sndr_level(rows, path):
    sndr_against([row["level"] for row in rows], rows, "input level (dBFS)", path)


def sndr_gain(rows, path):
    run_rows = [row for row in rows if row["sndr"] is not None]
    sndr_against([row["g"] for row in run_rows], run_rows, "integrator gain g", path)


def linearity(result, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    codes = range(len(result.inl))
    upper.plot(codes, result.dnl, drawstyle="steps-mid")
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, result.inl, drawstyle="steps-mid")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.4)
    save(figure, path)


def spectrum(data, path):
    measured = data["spectrum"]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(measured.frequencies[1:], measured.power_dbfs[1:], linewidth=0.6)
    axes.axvline(31.25e3, color="gray", linestyle="--", linewidth=0.8, label="band edge, 31.25 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_ylim(-180, 5)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower right")
    save(figure, path)


def ntf(data, path):
    transfer, parameters = data["transfer"], data["parameters"]
    frequencies = np.logspace(3, np.log10(1e6), 400)
    delay = np.exp(-2j * np.pi * frequencies / 2e6)
    zero = 1 - parameters.a
    pole = zero - parameters.g * parameters.a
    figure, axes = plt.subplots(figsize=SIZE)
    for (z, p), style, label in (((zero, pole), "-", "from a and g"),
                                 ((transfer.zero, transfer.pole), "--", "fitted from the run")):
        magnitude = np.abs((1 - z * delay) / (1 - p * delay))
        axes.semilogx(frequencies, 20 * np.log10(magnitude), style, label=label)
    axes.axvline(31.25e3, color="gray", linestyle=":", linewidth=0.8, label="band edge")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|NTF| (dB)")
    axes.grid(True, alpha=0.4)
    axes.legend()
    save(figure, path)


def weight_spread(data, path):
    figure, axes = plt.subplots(figsize=SIZE)
    low = min(data["sndr"].min(), 60.0)
    high = max(data["quiet"].max(), data["sndr"].max())
    bins = np.linspace(np.floor(low), np.ceil(high), 60)
    axes.hist(data["sndr"], bins=bins, alpha=0.7, label="all noise")
    axes.hist(data["quiet"], bins=bins, alpha=0.5, label="noise off")
    axes.axvline(62.0, color="gray", linestyle="--", linewidth=0.8, label="limit, 62 dB")
    axes.axvline(68.0, color="gray", linestyle=":", linewidth=0.8, label="stretch, 68 dB")
    axes.set_xlabel("SNDR over 31.25 kHz (dB)")
    axes.set_ylabel("weight sets")
    axes.grid(True, alpha=0.4)
    axes.legend()
    save(figure, path)
