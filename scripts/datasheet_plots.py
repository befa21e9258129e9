#!/usr/bin/env python3

import cmath
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import PIN_STEPS, MeasureError, column, read_table, tian_gains  # noqa: E402
from model import split  # noqa: E402

CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc")


def record(spec, bench, run, name):
    return read_table(os.path.join(spec, bench, run, name))


def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(6.4, 2.6 * rows + 0.6), dpi=100, squeeze=False)
    return fig, [row[0] for row in axes]


def save(fig, name, label, what):
    fig.suptitle(f"{what}\n{label}", fontsize=8)
    fig.tight_layout()
    path = os.path.join(OUT, name)
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def led_current(spec, label):
    """LED current against temperature: tempco (-40 to 80 C) below 75 C, derate (75 to 150 C) above,
    at three corners in both ranges, with the model's own sweep dashed."""
    fig, axes = figure(2)
    for axis, range_hi, name in ((axes[0], 1, "10 mA range"), (axes[1], 0, "2 mA range")):
        for corner in CORNERS:
            low = record(spec, "tempco", f"{corner}_range_hi_{range_hi}", "tempco.dat")
            high = record(spec, "derate", f"{corner}_range_hi_{range_hi}", "derate.dat")
            joint = column(high, "temp-sweep")[0]
            temps = [t for t in column(low, "temp-sweep") if t < joint] + column(high, "temp-sweep")
            current = ([i for t, i in zip(column(low, "temp-sweep"), column(low, "iled")) if t < joint]
                       + column(high, "iled"))
            axis.plot(temps, [1e3 * i for i in current], color=COLOURS[corner], label=corner)
            model = record(spec, "model", corner, f"model_{'hi' if range_hi else 'lo'}.dat")
            up, _ = split(model)
            axis.plot(up["temp-sweep"], [1e3 * i for i in up["iled"]], color=COLOURS[corner],
                      linestyle="--", linewidth=0.8)
        axis.set_ylabel(f"ILED (mA), {name}")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7, title="solid: transistors, dashed: model", title_fontsize=7)
    axes[1].set_xlabel("temperature (C)")
    save(fig, "plot_iled_temp.png", label, "LED current against temperature (benches tempco, derate, model)")


def trip(spec, label):
    """The shutdown flag over the rising and the falling sweep of the otp bench, three corners."""
    fig, axes = figure(1)
    for offset, corner in enumerate(CORNERS):
        up, down = (record(spec, "otp", corner, f"otp_{way}.dat") for way in ("up", "down"))
        vdd = max(column(up, "otp"))
        if vdd <= 0:
            raise MeasureError(f"otp {corner}: the flag never rises")
        for table, style in ((up, "-"), (down, ":")):
            axes[0].plot(column(table, "temp-sweep"),
                         [v / vdd + 1.2 * offset for v in column(table, "otp")],
                         color=COLOURS[corner], linestyle=style,
                         label=f"{corner}, {'rising' if table is up else 'falling'}")
    axes[0].set_xlabel("temperature (C)")
    axes[0].set_ylabel("OTP / VDD (offset by corner)")
    axes[0].set_xlim(80, 150)
    axes[0].grid(True, linewidth=0.3)
    axes[0].legend(fontsize=6, ncol=3, loc="upper left")
    save(fig, "plot_otp.png", label, "Over-temperature flag, rising and falling sweeps (bench otp, 10 mA)")


def sample_trips(path, before="trip_mismatch", after="trim_trip_mismatch"):
    """Each sample's trip before and after trim, from a sign-off run's values.csv: {sample: (C, C)}."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    trips = {before: {}, after: {}}
    with open(path) as handle:
        lines = [line.rstrip("\n").split(",") for line in handle if line.strip()]
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise MeasureError(f"{path}: not a values table")
    for fields in lines[1:]:
        if fields[0] in trips:
            where = fields[1].split()
            if len(where) < 2 or where[-2] != "sample":
                raise MeasureError(f"{path}: {fields[0]} at '{fields[1]}' is not a sample")
            try:
                trips[fields[0]][int(where[-1])] = float(fields[2])
            except ValueError:
                raise MeasureError(f"{path}: unreadable {fields[0]} at '{fields[1]}'") from None
    if not trips[before] or sorted(trips[before]) != sorted(trips[after]):
        raise MeasureError(f"{path}: {before} and {after} do not cover the same samples")
    return {k: (trips[before][k], trips[after][k]) for k in sorted(trips[before])}


def trim_samples(spec, label):
    """Every slow mismatch sample's trip before trim (otp bench) and after (trim bench, same seed)."""
    trips = sample_trips(os.path.join(spec, "values.csv"))
    fig, axes = figure(1)
    samples = list(trips)
    axes[0].axhspan(128.5, 131.5, color="0.9", label="128.5-131.5 C")
    axes[0].plot(samples, [trips[k][0] for k in samples], "o", color="tab:red", markersize=4,
                 label="before trim, 10000")
    axes[0].plot(samples, [trips[k][1] for k in samples], "s", color="tab:blue", markersize=4,
                 label="after trim, the logic's code")
    axes[0].set_xlabel("mismatch sample (fixed seed)")
    axes[0].set_ylabel("trip (C)")
    axes[0].grid(True, linewidth=0.3)
    low, high = axes[0].get_ylim()
    axes[0].set_ylim(low, high + 0.3 * (high - low))
    axes[0].legend(fontsize=6, ncol=3, loc="upper center")
    save(fig, "plot_trim_samples.png", label,
         "Trip before and after trim, 30 samples, slow corner, 1.62 V (benches otp and trim)")


def unwrap(degrees):
    """Phase without the 360 degree jumps of atan2."""
    out = [degrees[0]]
    for value in degrees[1:]:
        value += 360.0 * round((out[-1] - value) / 360.0)
        out.append(value)
    return out


def loop(spec, label):
    """Error-loop gain and phase from the Tian probe of the loop bench, 27 C, both ranges."""
    fig, axes = figure(2)
    for corner in CORNERS:
        for range_hi, style in ((1, "-"), (0, "--")):
            table = record(spec, "loop", f"{corner}_range_hi_{range_hi}_temp_27", "loop.dat")
            gains = tian_gains(table)
            freqs = column(table, "frequency")
            name = f"{corner}, {'10' if range_hi else '2'} mA"
            axes[0].semilogx(freqs, [20 * math.log10(abs(g)) for g in gains],
                             color=COLOURS[corner], linestyle=style, label=name)
            axes[1].semilogx(freqs, unwrap([math.degrees(cmath.phase(g)) for g in gains]),
                             color=COLOURS[corner], linestyle=style)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].axhline(0, color="black", linewidth=0.5)
    axes[0].legend(fontsize=6, ncol=3)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    save(fig, "plot_loop.png", label, "Error-amplifier loop gain and phase, 27 C (bench loop)")


def startup(spec, label):
    """VP (the PTAT current on Rp) and the supply through the power-up of the startup bench, -40 C,
    1.62 V."""
    fig, axes = figure(2)
    for corner in CORNERS:
        table = record(spec, "startup", f"{corner}_temp_-40_vdd_1.62", "startup.dat")
        times = [1e6 * t for t in column(table, "time")]
        axes[0].plot(times, column(table, "supply"), color=COLOURS[corner], label=corner)
        axes[1].plot(times, column(table, "ip"), color=COLOURS[corner])
    axes[0].set_ylabel("VDD (V)")
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("VP = Ip Rp (V)")
    axes[1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    save(fig, "plot_startup.png", label, "Power-up of the PTAT core, -40 C, 1.62 V (bench startup)")


def led_voltage(template, label):
    """LED current against the LED pin voltage (ledv bench), both ranges, three corners."""
    fig, axes = figure(2)
    for axis, range_hi, name in ((axes[0], 1, "10 mA range"), (axes[1], 0, "2 mA range")):
        for corner in CORNERS:
            spec = template.format(corner=corner, bench="ledv")
            folder = os.path.join(spec, "ledv")
            runs = [run for run in sorted(os.listdir(folder)) if run.startswith(
                f"{corner}_range_hi_{range_hi}")] if os.path.isdir(folder) else []
            if len(runs) != 1:
                raise MeasureError(f"ledv {corner} range_hi {range_hi}: {len(runs)} run folders")
            table = record(spec, "ledv", runs[0], "ledv.dat")
            axis.plot(column(table, "vpin"), [1e3 * i for i in column(table, "iled")],
                      color=COLOURS[corner], label=runs[0].replace("_range_hi_", ", range_hi "))
        axis.axvspan(1.0, 3.6, color="0.9", zorder=0)
        axis.set_ylabel(f"ILED (mA), {name}")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=6)
    axes[1].set_xlabel("LED pin voltage (V); shaded: the operating range")
    save(fig, "plot_ledv.png", label, "LED current against LED pin voltage (bench ledv)")


def power_up(template, label):
    """VDD, IREF, LED current and OTP through power-up in both orders, typical corner, 10 mA."""
    spec = template.format(corner="typical", bench="powerup")
    fig, axes = figure(2)
    for axis, case, name in ((axes[0], "a", "IREF present, VDD ramped"),
                             (axes[1], "b", "VDD first, IREF 20 us later")):
        table = record(spec, "powerup", "typical_range_hi_1.0", f"powerup_{case}.dat")
        times = [1e6 * t for t in column(table, "time")]
        axis.plot(times, column(table, "vdd"), color="0.5", label="VDD (V)")
        axis.plot(times, [1e5 * i for i in column(table, "iref")], color="tab:orange",
                  label="IREF (10 uA = 1)")
        axis.plot(times, [1e2 * i for i in column(table, "iled")], color="tab:blue",
                  label="ILED (10 mA = 1)")
        axis.plot(times, column(table, "otp"), color="tab:red", linestyle=":", label="OTP (V)")
        axis.set_title(name, fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=6, loc="center right")
    axes[1].set_xlabel("time (us)")
    save(fig, "plot_powerup.png", label, "Power-up in either order, typical corner, 10 mA (bench powerup)")


def run_folder(spec, bench, corner, range_hi):
    """The one run folder of a bench at a corner and range, whatever its temperature."""
    folder = os.path.join(spec, bench)
    name = re.compile(rf"{corner}_range_hi_{range_hi}(\.0)?(_.*)?$")
    runs = [run for run in sorted(os.listdir(folder)) if name.match(run)] if os.path.isdir(folder) else []
    if len(runs) != 1:
        raise MeasureError(f"{bench} {corner} range_hi {range_hi}: {len(runs)} run folders")
    return runs[0]


def pin_step(spec, label):
    """Output device current (pin current less the 20 pF load's) as a ratio to the set current
    through the LED supply's rising and falling steps, three corners, both ranges."""
    fig, axes = figure(2)
    for axis, edge, name in ((axes[0], PIN_STEPS[0], "1.0 V to 3.6 V"), (axes[1], PIN_STEPS[1], "3.6 V to 1.0 V")):
        for corner in CORNERS:
            for range_hi, nominal, style in ((1, 10e-3, "-"), (0, 2e-3, "--")):
                run = run_folder(spec, "pin_step", corner, range_hi)
                table = record(spec, "pin_step", run, "pin_step.dat")
                window = [(t, i - c) for t, i, c in zip(column(table, "time"), column(table, "ipin"),
                                                       column(table, "icap")) if edge - 0.5e-6 <= t <= edge + 2e-6]
                axis.plot([1e6 * (t - edge) for t, _ in window], [i / nominal for _, i in window],
                          color=COLOURS[corner], linestyle=style,
                          label=f"{corner}, {'10' if range_hi else '2'} mA")
        axis.axhline(1.2, color="black", linewidth=0.5, linestyle=":")
        axis.set_ylabel("ID / ISET")
        axis.set_title(f"LED supply {name} in 100 ns", fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=6, ncol=3)
    axes[1].set_xlabel("time from the edge (us); dotted: the 1.2 limit")
    save(fig, "plot_pin_step.png", label, "Output device current through LED pin steps (bench pin_step)")


PLOTS = {plot.__name__: plot for plot in (led_current, trip, trim_samples, loop, startup, pin_step)}
DATASHEET_PLOTS = {plot.__name__: plot for plot in (led_voltage, power_up)}


def main(argv):
    if len(argv) < 4:
        raise MeasureError("usage: datasheet_plots.py SPEC_FOLDER DATASHEET_SPEC_FOLDERS LABEL [PLOT ...]")
    spec, template, label = argv[1:4]
    chosen = argv[4:] or list(PLOTS) + list(DATASHEET_PLOTS)
    unknown = [name for name in chosen if name not in PLOTS and name not in DATASHEET_PLOTS]
    if unknown:
        raise MeasureError(f"unknown plots: {' '.join(unknown)}")
    if not os.path.isdir(spec):
        raise MeasureError(f"{spec}: no sign-off records")
    for name in chosen:
        if name in PLOTS:
            PLOTS[name](spec, label)
        else:
            DATASHEET_PLOTS[name](template, label)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
