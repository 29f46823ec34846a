"""Datasheet curves from the run folders of one signoff run.

datasheet_plots.py RUN OUT_DIR, where RUN is build/signoff/channel/spec of a
whole `signoff run signoff/channel.toml` (one folder a bench and corner).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]

# A transistor conversion is counted from the discharge edge to the end
# comparator's fall, and the logic adds one and a half clock periods of latency
LATENCY_COUNTS = 1.5
STYLE = {"typ": "k-", "slow_hot": "r--", "slow_cold": "b--", "fast_cold": "g:"}


def read_columns(path, names=None):
    """Columns of a wrdata file, by header name or by position"""
    if not path.is_file():
        sys.exit(f"missing bench output: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = None
    if lines and not _is_number(lines[0][0]):
        header, lines = lines[0], lines[1:]
    if not lines:
        sys.exit(f"no data in {path}")
    try:
        rows = [[float(value) for value in line] for line in lines]
    except ValueError:
        sys.exit(f"unreadable line in {path}")
    columns = list(zip(*rows))
    if names is None:
        return columns
    if header is None:
        sys.exit(f"no header in {path}")
    missing = [name for name in names if name not in header]
    if missing:
        sys.exit(f"{path}: no column {', '.join(missing)}")
    return [columns[0]] + [columns[header.index(name)] for name in names]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def small_figure(height=2.6):
    figure, axes = plt.subplots(figsize=(5.2, height), dpi=110)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def frequency_curves(run, out, bench, stem, ylabel, title, log_y):
    figure, axes = small_figure()
    for corner in CORNERS:
        for code, width in ((0, 1.4), (15, 0.8)):
            path = run / bench / corner / f"{stem}{code}.dat"
            frequency, value = read_columns(path)[:2]
            axes.plot([f / 1e6 for f in frequency], value, STYLE[corner], linewidth=width,
                      label=f"{corner}, code {code}" if code == 0 or corner == "typ" else None)
    axes.set_xscale("log")
    if log_y:
        axes.set_yscale("log")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    save(figure, out)


def startup(run, out):
    time, vin, vcm, vout, vtim = read_columns(
        run / "startup" / "typ" / "startup.dat",
        ["v(in)", "v(xch.xana.vcm)", "v(xch.xana.vout)", "v(xch.xana.vtim)"])
    figure, axes = small_figure(3.0)
    micro = [t * 1e6 for t in time]
    for values, label in ((vin, "in"), (vcm, "vcm"), (vout, "vout"), (vtim, "vtim")):
        axes.plot(micro, values, linewidth=1, label=label)
    axes.set_xlim(0, 40)
    axes.set_xlabel("time from the supply ramp (us)")
    axes.set_ylabel("V")
    axes.set_title("Start-up at typ, reset released at 12 us (startup bench, extracted front end)",
                   fontsize=8)
    axes.legend(fontsize=7, ncol=4)
    save(figure, out)


def conversion(run, out, start, stop):
    names = ["v(in)", "v(xch.xana.vout)", "v(xch.xana.vcm)", "v(xch.hit)", "v(xch.discharge)",
             "v(xch.above)", "v(xch.hard_rst)", "v(valid)"]
    columns = read_columns(run / "channel" / "typ" / "conversions.dat", names)
    keep = [k for k, t in enumerate(columns[0]) if start <= t <= stop]
    if len(keep) < 10:
        sys.exit("conversion window holds no data")
    time = [(columns[0][k] - start) * 1e9 for k in keep]
    trace = {name: [columns[n + 1][k] for k in keep] for n, name in enumerate(names)}
    figure, (analog, logic) = plt.subplots(2, 1, figsize=(5.2, 4.0), dpi=110, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 2]})
    analog.plot(time, trace["v(xch.xana.vout)"], "k-", linewidth=1, label="vout")
    analog.plot(time, trace["v(xch.xana.vcm)"], "b:", linewidth=1, label="vcm")
    analog.set_ylabel("V")
    analog.legend(fontsize=7)
    analog.grid(True, alpha=0.3)
    analog.set_title("One conversion, 2 pC in the low range at typ (channel bench)", fontsize=8)
    offsets = {"v(xch.hit)": 0, "v(xch.discharge)": 1.5, "v(xch.above)": 3.0,
               "v(xch.hard_rst)": 4.5, "v(valid)": 6.0}
    for name, offset in offsets.items():
        logic.plot(time, [v + offset for v in trace[name]], linewidth=1)
        logic.text(time[-1], offset + 0.3, name[2:-1].replace("xch.", ""), fontsize=7, ha="right")
    logic.set_yticks([])
    logic.set_xlabel("time from the pulse (ns)")
    logic.grid(True, alpha=0.3)
    save(figure, out)


def read_figures(path):
    """Figures that a command bench printed as name = value, several per name"""
    if not path.is_file():
        sys.exit(f"missing bench output: {path}")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip():
            try:
                figures.setdefault(name.strip(), []).append(float(value))
            except ValueError:
                continue
    return figures


def code_curve(run, out):
    folder = run / "model" / "typ"
    figures = read_figures(folder / "command.log")
    rows = [line.split() for line in (folder / "sweep.txt").read_text().splitlines() if line.strip()]
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=110)
    for side, (name, full_scale, percents) in enumerate((("low", 5.0, (10, 20, 90)),
                                                          ("high", 20.0, (20, 90)))):
        sweep = [(float(row[4]) * 1e12, int(row[5])) for row in rows if row[0].startswith(f"sweep_{name}_")]
        if len(sweep) < 64:
            sys.exit(f"model sweep of the {name} range has {len(sweep)} points")
        axes[side].plot([q for q, _ in sweep], [c for _, c in sweep], "k-", linewidth=1, label="model")
        charges, codes = [], []
        for percent in percents:
            counts = figures.get(f"transistor_counts_{name}_{percent}")
            if not counts:
                sys.exit(f"model bench printed no transistor_counts_{name}_{percent}")
            charges.append(percent / 100 * full_scale)
            codes.append(counts[0] + LATENCY_COUNTS)
        axes[side].plot(charges, codes, "ro", markersize=4, label="transistors")
        axes[side].set_xlabel(f"charge (pC), {name} range")
        axes[side].grid(True, alpha=0.3)
    axes[0].set_ylabel("code")
    axes[0].legend(fontsize=7)
    figure.suptitle("Code against charge at typ, DAC code 8, 48 cycles (model bench)", fontsize=8)
    save(figure, out)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    frequency_curves(run, out / "datasheet_zin.png", "zin", "zin_code", "|Zin| (ohm)",
                     "Input impedance of the pin, DAC codes 0 and 15 (zin bench)", True)
    frequency_curves(run, out / "datasheet_transfer.png", "bandwidth", "transfer_code",
                     "transfer (dB, re 1 MHz)",
                     "Current transfer, SiPM to integrator input (bandwidth bench)", False)
    code_curve(run, out / "datasheet_code.png")
    startup(run, out / "datasheet_startup.png")

    # The second pulse of the channel bench: 40 % of the low range, 31 us after the ramp
    conversion(run, out / "datasheet_conversion.png", 31.0e-6 - 20e-9, 31.0e-6 + 1.3e-6)


if __name__ == "__main__":
    main()
