"""Draw the datasheet's plots from a signoff build folder and a make datasheet folder."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt_27C_1v80", "ss_m10C_1v60", "ff_70C_1v98"]
SAMPLE_CORNER = "ss_m10C_1v60"
SAMPLES = 40
CODES = 256
SIZE = (8.0, 5.0)
DPI = 100


def read_columns(path):
    if not pathlib.Path(path).is_file():
        raise SystemExit(f"{path}: missing")
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SystemExit(f"{path}: not a table of numbers: {line!r}")
    if not rows:
        raise SystemExit(f"{path}: no data")
    return [list(column) for column in zip(*rows)]


def read_transfer(path):
    codes, volts = read_columns(path)[:2]
    if [int(code) for code in codes] != list(range(CODES)):
        raise SystemExit(f"{path}: expected codes 0 to {CODES - 1}")
    return volts


# end-point DNL and INL in LSB, as tester/trim.tcl
def endpoint_lsb(volts):
    lsb = (volts[-1] - volts[0]) / (len(volts) - 1)
    if lsb <= 0:
        raise SystemExit("transfer end points give no positive LSB")
    return lsb


def dnl(volts):
    lsb = endpoint_lsb(volts)
    return [(high - low) / lsb - 1.0 for low, high in zip(volts, volts[1:])]


def inl(volts):
    lsb = endpoint_lsb(volts)
    return [(volt - volts[0]) / lsb - code for code, volt in enumerate(volts)]


def save(figure, axes, title, caption, path):
    axes.set_title(title, fontsize=11)
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, sharex=True)
    return figure, axes


def tester_plots(build, label, out):
    tester = pathlib.Path(build) / "spec" / "tester"
    caption = f"tester transfer.txt, {label}; drawn by scripts/datasheet_plots.py"
    transfers = {corner: read_transfer(tester / corner / "transfer.txt") for corner in CORNERS}

    figure, axes = new_figure()
    for corner, volts in transfers.items():
        axes.plot(range(CODES), volts, label=corner, linewidth=1)
    axes.set_xlabel("code")
    axes.set_ylabel("out (V)")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, axes, "Transfer after trim, three corners", caption, out / "transfer.png")

    for name, function, codes in (("dnl", dnl, range(1, CODES)), ("inl", inl, range(CODES))):
        figure, axes = new_figure()
        for corner, volts in transfers.items():
            axes.plot(codes, function(volts), label=corner, linewidth=0.8)
        axes.set_xlabel("code")
        axes.set_ylabel(f"{name.upper()} (LSB)")
        axes.legend()
        axes.grid(alpha=0.3)
        save(figure, axes, f"{name.upper()} after trim, end-point, three corners", caption,
             out / f"{name}_corners.png")

    samples = []
    for index in range(1, SAMPLES + 1):
        samples.append(read_transfer(tester / f"{SAMPLE_CORNER}_sample_{index}" / "transfer.txt"))
    for name, function, codes, limit in (("dnl", dnl, range(1, CODES), 0.5),
                                         ("inl", inl, range(CODES), 1.5)):
        figure, axes = new_figure()
        worst = 0.0
        for volts in samples:
            values = function(volts)
            worst = max(worst, max(abs(value) for value in values))
            axes.plot(codes, values, linewidth=0.5, alpha=0.5)
        for level in (-limit, limit):
            axes.axhline(level, color="black", linestyle="--", linewidth=0.8)
        axes.set_xlabel("code")
        axes.set_ylabel(f"{name.upper()} (LSB)")
        axes.grid(alpha=0.3)
        save(figure, axes,
             f"{name.upper()} after trim, {SAMPLES} mismatch samples at {SAMPLE_CORNER}"
             f" (largest |{name.upper()}| {worst:.3f} LSB)",
             caption, out / f"{name}_samples.png")


def run_folder(datasheet, corner, bench):
    return pathlib.Path(datasheet) / corner / bench / "spec" / bench / corner


def datasheet_plots(datasheet, label, out):
    caption = f"{label}; drawn by scripts/datasheet_plots.py"

    edges = {corner: read_columns(run_folder(datasheet, corner, "edges") / "edges.txt")
             for corner in CORNERS}
    lsb = 1.0 / 255
    for name, edge, title in (("settling_rise", 1.005e-6, "Rising edge, code 0 to 255"),
                              ("settling_fall", 6.015e-6, "Falling edge, code 255 to 0")):
        figure, (wave_axes, error_axes) = new_figure(rows=2)
        for corner, columns in edges.items():
            time, volts = columns[0], columns[1]
            final = [v for t, v in zip(time, volts) if t <= edge + 4.85e-6][-1]
            window = [(t, v) for t, v in zip(time, volts) if edge - 0.2e-6 <= t <= edge + 3e-6]
            after = [(t - edge) * 1e6 for t, _ in window]
            wave_axes.plot(after, [v for _, v in window], label=corner, linewidth=1)
            error_axes.plot(after, [(v - final) / lsb for _, v in window], label=corner, linewidth=1)
        for level in (-0.5, 0.5):
            error_axes.axhline(level, color="black", linestyle="--", linewidth=0.6)
        error_axes.set_ylim(-3, 3)
        wave_axes.set_ylabel("out (V)")
        error_axes.set_ylabel("out - final (LSB)")
        error_axes.set_xlabel("time after the code edge (us)")
        wave_axes.legend()
        wave_axes.grid(alpha=0.3)
        error_axes.grid(alpha=0.3)
        save(figure, wave_axes, f"{title}, 10 kOhm and 10 pF load (1 LSB = {lsb * 1e3:.2f} mV)",
             caption, out / f"{name}.png")

    for code in (0, 255):
        figure, (gain_axes, phase_axes) = new_figure(rows=2)
        for corner in CORNERS:
            columns = read_columns(run_folder(datasheet, corner, "loop_gain") / f"loop_code{code}.txt")
            frequency, gain = columns[0], columns[1]
            phase = [(value + 270.0) % 360.0 - 270.0 for value in columns[3]]
            gain_axes.semilogx(frequency, gain, label=corner, linewidth=1)
            phase_axes.semilogx(frequency, phase, label=corner, linewidth=1)
        gain_axes.axhline(0, color="black", linewidth=0.6)
        phase_axes.axhline(-120, color="black", linestyle="--", linewidth=0.6)
        gain_axes.set_ylabel("loop gain (dB)")
        phase_axes.set_ylabel("phase (deg)")
        phase_axes.set_xlabel("frequency (Hz)")
        gain_axes.legend()
        gain_axes.grid(alpha=0.3, which="both")
        phase_axes.grid(alpha=0.3, which="both")
        save(figure, gain_axes, f"Buffer loop gain and phase at code {code}", caption,
             out / f"loop_code{code}.png")

    figure, axes = new_figure()
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        for code in (0, 128, 255):
            columns = read_columns(run_folder(datasheet, corner, "noise") / f"noise_code{code}.txt")
            frequency, density = columns[0], columns[1]
            axes.loglog(frequency, [value * 1e9 for value in density], linestyle=style,
                        linewidth=1, label=f"{corner}, code {code}")
    rb = read_columns(run_folder(datasheet, CORNERS[0], "noise") / "noise_code0.txt")
    axes.loglog(rb[0], [value * 1e9 for value in rb[3]], color="black", linewidth=0.8,
                label=f"{CORNERS[0]}, code 0, Rb's share")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    save(figure, axes, "Output noise density", caption, out / "noise_density.png")

    figure, axes = new_figure()
    for corner in CORNERS:
        columns = read_columns(run_folder(datasheet, corner, "idd") / "idd_code.txt")
        axes.plot(columns[0], columns[1], marker="o", markersize=3, linewidth=1, label=corner)
    axes.set_xlabel("code")
    axes.set_ylabel("supply current (uA)")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, axes, "Supply current against code, 10 kOhm load to vss", caption,
         out / "idd_code.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", help="signoff build folder of barrel_trim, holding spec/tester")
    parser.add_argument("--signoff-label", default=None, help="the run that made that folder")
    parser.add_argument("--datasheet", help="make datasheet folder, holding CORNER/BENCH")
    parser.add_argument("--datasheet-label", default=None, help="the run that made that folder")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()
    if not arguments.signoff and not arguments.datasheet:
        parser.error("give --signoff, --datasheet or both")

    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    if arguments.signoff:
        tester_plots(arguments.signoff, arguments.signoff_label or f"signoff run in {arguments.signoff}", out)
    if arguments.datasheet:
        datasheet_plots(arguments.datasheet, arguments.datasheet_label or f"make datasheet in {arguments.datasheet}", out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
