#!/usr/bin/env python3
"""Plots of the aboard-tick datasheet, drawn from the same run folders that tools/datasheet.py reads."""

import argparse
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import datasheet  # noqa: E402

try:
    import matplotlib
except ImportError:
    sys.exit(f"datasheet_plots: {sys.executable} has no matplotlib (Debian's python3-matplotlib)")

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# 640 by 400 pixels
SIZE = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green", 3.0: "tab:red", 3.3: "tab:blue", 3.6: "tab:green"}
NOMINAL_PERIOD_US = 0.8


def figure():
    plt.rcParams.update({"font.size": 9, "savefig.dpi": DPI})
    return plt.subplots(figsize=SIZE)


def save(fig, path):
    fig.tight_layout()
    # metadata off, so that the same data give the same file
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)


def model_plot(curves, xlabel, right, path, target=None):
    """Model curves as lines and transistor points as circles, one colour a corner."""
    fig, axes = figure()
    for corner, curve in curves.items():
        settings, model = zip(*curve["model"])
        axes.plot(settings, model, color=COLOURS.get(corner), label=f"model, {corner}")
        points, transistor = zip(*curve["transistor"])
        axes.plot(points, transistor, "o", color=COLOURS.get(corner), markerfacecolor="none",
                  label=f"transistors, {corner}")
    if target is not None:
        axes.axhline(target, color="black", linestyle="--", linewidth=0.8, label=f"{target:g} MHz, span rows")
    axes.set_xlabel(xlabel)
    axes.set_ylabel("frequency (MHz)")
    axes.set_xlim(0, right)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(fig, path)


def drift_plot(found, limits, path):
    points, code, _ = found
    fig, axes = figure()
    for vdd in sorted({vdd for vdd, _, _ in points}):
        line = sorted((temp, drift) for supply, temp, drift in points if supply == vdd)
        temps, drifts = zip(*line)
        axes.plot(temps, drifts, "o-", color=COLOURS.get(vdd), label=f"{vdd:g} V")
    drift_limit, stretch_limit = limits
    for bar, style, words in ((drift_limit, "--", "drift row"), (stretch_limit, ":", "drift_temp row (stretch)")):
        axes.axhline(bar, color="black", linestyle=style, linewidth=0.8, label=f"±{bar:g} %, {words}")
        axes.axhline(-bar, color="black", linestyle=style, linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel(f"frequency drift at code {code} (%)")
    axes.set_xlim(-50, 135)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    save(fig, path)


def duty_plot(samples, limits, path):
    fig, axes = figure()
    low, high = limits
    for place, (code, values) in enumerate(sorted(samples.items())):
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        spread = [place + 0.12 * ((index % 7) - 3) / 3 for index in range(len(values))]
        axes.plot(spread, values, "o", markersize=3, color="tab:blue", label="samples" if place == 0 else None)
        axes.errorbar([place + 0.35], [mean], yerr=[[3 * sigma], [3 * sigma]], fmt="s", color="tab:red",
                      capsize=4, markersize=4, label="mean ± 3 sigma" if place == 0 else None)
    axes.axhline(low, color="black", linestyle="--", linewidth=0.8, label=f"{low:g} and {high:g} %, duty row")
    axes.axhline(high, color="black", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(samples)))
    axes.set_xticklabels([f"code {code}\n{len(values)} samples" for code, values in sorted(samples.items())])
    axes.set_xlim(-0.6, len(samples) - 0.4)
    axes.set_ylabel("duty cycle at CLK (%)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    save(fig, path)


def startup_plot(wave, limit_periods, path):
    fig, axes = figure()
    times = [time * 1e6 for time in wave["times"]]
    axes.plot(times, wave["sources"], color="tab:red", linewidth=1, label="supply source (V)")
    axes.plot(times, wave["clocks"], color="tab:blue", linewidth=0.8, label="CLK (V)")
    axes.axvline(wave["crossing_us"], color="grey", linestyle=":", linewidth=0.8, label="supply crosses 3.0 V")
    axes.axvline(wave["edge_us"], color="tab:blue", linestyle="--", linewidth=0.8,
                 label=f"first steady edge, {wave['periods']:.2f} periods")
    axes.axvline(wave["crossing_us"] + limit_periods * NOMINAL_PERIOD_US, color="black", linestyle="--",
                 linewidth=0.8, label=f"{limit_periods:g} periods, startup row")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_xlim(0, max(times))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    save(fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--aboard", default="build/signoff/aboard_tick")
    parser.add_argument("--aboard-config", default="signoff/aboard_tick.toml")
    parser.add_argument("--drift", required=True, help="folder of the extra drift run at 27 C")
    parser.add_argument("--output", default="doc", help="folder of the PNG files")
    args = parser.parse_args(argv)
    try:
        rows = {row.name: row for row in datasheet.load_config(args.aboard_config)["rows"]}
        for name in ("span_code63", "drift", "drift_temp", "duty", "startup"):
            if name not in rows:
                raise datasheet.DatasheetError(f"{args.aboard_config} has no row {name}")
        found = datasheet.plot_inputs(args.aboard, args.drift)
        output = Path(args.output)
        output.mkdir(parents=True, exist_ok=True)
        plots = datasheet.PLOTS
        model_plot(found["frequency"], "trim code", 63, output / plots["frequency"], rows["span_code63"].low)
        drift_plot(found["drift"], (rows["drift"].high, rows["drift_temp"].high), output / plots["drift"])
        duty_plot(found["duty"], (rows["duty"].low, rows["duty"].high), output / plots["duty"])
        startup_plot(found["startup"], rows["startup"].high, output / plots["startup"])
        model_plot(found["fm"], "current into IFM (uA), FM high, code 32", 10.5, output / plots["fm"])
        datasheet.check_plots(output)
    except datasheet.DatasheetError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_plots: wrote {', '.join(datasheet.PLOTS.values())} in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
