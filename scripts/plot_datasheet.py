"""Botbuf datasheet curves."""

import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

from botbuf import runlog, settle, wave  # noqa: E402

CONFIG = "signoff/botbuf.toml"
RUN_FOLDER = ROOT / "build" / "plots"
PLOT_FOLDER = ROOT / "doc" / "plots"
PARALLEL_RUNS = 3
SIZE = (7.0, 4.5)
DPI = 100
SOURCE = "signoff sim, extracted macro"
STEP_CORNERS = ["tt", "ss_cold", "ff_hot"]
STARTUP_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
TRIM_CORNERS = ["tt", "ss_cold", "ff_hot"]
WAKE_CODES = [0, 63]
NOISE_CORNERS = ["tt", "ss_hot"]
NOISE_TOP_HZ = 100e6


class PlotError(RuntimeError):
    """A run that failed or left no table or figure."""


class Run:
    def __init__(self, bench, corner, table, names, quiet=None, trim=0, ramp=None):
        self.bench, self.corner, self.table, self.names = bench, corner, table, names
        self.quiet, self.trim, self.ramp = quiet, trim, ramp
        self.label = f"{bench}-{corner}" + ("" if quiet is None else f"-quiet{quiet}") + ("" if trim == 0 else f"-trim{trim}")
        self.folder = RUN_FOLDER / self.label

    def command(self):
        command = ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, "--samples", "0"]
        if self.quiet is not None:
            command += ["--at", f"quiet={self.quiet}"]
        if self.ramp is not None:
            command += ["--at", f"ramp={self.ramp}"]

        # Hold the trim at one code, so the full-scale rows add no runs of their own
        if self.bench != "trim_sweep":
            command += ["--at", f"trim={self.trim}"]
        return command + ["--out", str(self.folder.relative_to(ROOT))]

    def execute(self):
        """Run the bench into an empty folder, then find its table and read its figures."""
        shutil.rmtree(self.folder, ignore_errors=True)
        self.folder.mkdir(parents=True)
        print(f"plots: {self.label} started", flush=True)
        try:
            result = subprocess.run(self.command(), cwd=ROOT, capture_output=True, text=True)
        except OSError as error:
            raise PlotError(f"{self.label}: cannot run signoff: {error.strerror}") from None
        (self.folder / "signoff.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise PlotError(f"{self.label}: signoff sim exited with {result.returncode}, see {self.folder}/signoff.log")

        try:
            self.path = table_path(self.folder, self.bench, self.table)
            self.figures = runlog.figures(logs(self.path), self.names)
        except (PlotError, runlog.RunLogError) as error:
            raise PlotError(f"{self.label}: {error}") from None
        shown = ", ".join(f"{name} {value:.4g}" for name, value in self.figures.items())
        print(f"plots: {self.label} done, {shown}", flush=True)
        return self


def table_path(folder, bench, table):
    """The one table TABLE.txt that a signoff sim run of BENCH left under folder."""
    tables = sorted(Path(folder).glob(f"spec/{bench}/*/{table}.txt"))
    if len(tables) != 1:
        raise PlotError(f"expected one {table}.txt under {folder}/spec/{bench}, found {len(tables)}")
    return tables[0]


def logs(table):
    """The run's own log beside its table, and its post script's log where the bench has one."""
    return [table.with_name("run.log")] + [log for log in [table.with_name("post.log")] if log.exists()]


def run_all(runs):
    """Run every bench, at most PARALLEL_RUNS at once, and fail if any run failed."""
    failures = []

    def attempt(run):
        try:
            return run.execute()
        except PlotError as error:
            print(f"plots: Error: {error}", flush=True)
            failures.append(run.label)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        list(pool.map(attempt, runs))
    if failures:
        raise PlotError(f"{len(failures)} runs failed: {', '.join(failures)}")


def save(figure, name, title, bench):
    """Title the figure after its bench, lay it out, write it as a PNG into doc/plots and report its size."""
    figure.suptitle(f"{title} ({bench} bench, {SOURCE})", fontsize=9)
    figure.tight_layout()
    path = PLOT_FOLDER / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path.relative_to(ROOT)}, {path.stat().st_size / 1024:.0f} kB", flush=True)


def step_response(runs):
    """Output after the rising and falling input step, with the error in % of the final value below."""
    figure, axes = plt.subplots(2, 2, figsize=SIZE, sharex=True, height_ratios=[3, 2])
    for run in runs:
        table = wave.read(run.path, ["source", "output"])
        time, output = table["time"], table["output"]
        edges = settle.edges(time, table["source"])
        for number, (start, kind) in enumerate(edges):
            end = edges[number + 1][0] - settle.GUARD if number + 1 < len(edges) else time[-1]
            column = 0 if kind == "rise" else 1
            final = wave.at(time, output, end)
            shown = [index for index, moment in enumerate(time) if start - 50e-9 <= moment <= start + 600e-9]
            since = [(time[index] - start) * 1e9 for index in shown]
            label = f"{run.corner}, {run.figures[kind + '_ns']:.0f} ns"
            axes[0][column].plot(since, [output[index] for index in shown], label=label)
            axes[1][column].plot(since, [100 * (output[index] - final) / final for index in shown])

    for column, kind in enumerate(["rise", "fall"]):
        axes[0][column].set_title(f"{kind}, 0.6 V to 1.1 V" if kind == "rise" else f"{kind}, 1.1 V to 0.6 V", fontsize=9)
        axes[0][column].legend(fontsize=7, title="settling to 0.1%", title_fontsize=7)
        axes[1][column].axhspan(-100 * settle.BAND, 100 * settle.BAND, color="0.85")
        axes[1][column].set_ylim(-0.5, 0.5)
        axes[1][column].set_xlabel("time from the input edge (ns)")
    axes[0][0].set_ylabel("out (V)")
    axes[1][0].set_ylabel("error (% of final)")
    save(figure, "step_response.png", "0.25 V input step, fast mode, 10 pF", "settle")


def loop_gain(fast, quiet):
    """Loop-gain magnitude and phase in both modes, with the crossover and phase margin marked."""
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for run, mode in ((fast, "fast"), (quiet, "quiet")):
        table = wave.read(run.path, ["loop_db", "loop_phase"], scale="frequency")
        crossover = run.figures["crossover_mhz"] * 1e6
        margin = run.figures["pm_deg"]
        label = f"{mode}, {crossover / 1e6:.2f} MHz, PM {margin:.1f} deg"
        line, = magnitude.semilogx(table["frequency"], table["loop_db"], label=label)
        phase.semilogx(table["frequency"], table["loop_phase"], color=line.get_color())
        magnitude.plot(crossover, 0, "o", color=line.get_color())
        phase.plot(crossover, margin - 180, "o", color=line.get_color())
        phase.annotate(f"PM {margin:.1f} deg", (crossover, margin - 180), xytext=(6, -12 if mode == "fast" else 6),
                       textcoords="offset points", fontsize=7, color=line.get_color())

    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-60, 80)
    magnitude.legend(fontsize=7)
    phase.set_ylabel("phase of T (deg)")
    phase.set_ylim(-270, 10)
    phase.set_xlabel("frequency (Hz)")
    save(figure, "loop_gain.png", "Loop gain T, Tian probe, 10 pF, tt", "loopgain")


def startup(runs):
    """v(nr) of the bias through the supply ramp at every corner, with each supply below."""
    figure, (bias, supply) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[3, 1])
    for run in runs:
        table = wave.read(run.path, ["nr", "supply"])
        time = [moment * 1e6 for moment in table["time"]]
        shown = [index for index, moment in enumerate(time) if moment <= 20]
        label = f"{run.corner}, within 1% at vdd = {run.figures['entry_vdd']:.3f} V"
        line, = bias.plot([time[index] for index in shown], [1e3 * table["nr"][index] for index in shown], label=label)
        supply.plot([time[index] for index in shown], [table["supply"][index] for index in shown], color=line.get_color())

    for axis in (bias, supply):
        axis.axvline(10, color="0.5", linewidth=0.8, linestyle=":")
    bias.set_ylabel("v(nr) (mV)")
    bias.legend(fontsize=7)
    supply.set_ylabel("vdd (V)")
    supply.set_xlabel("time (us), supply ramp from 0 V ends at 10 us")
    save(figure, "startup.png", "Bias start-up from a 10 us supply ramp", "startup")


def mode_change(run):
    """Output through a change to quiet mode and back, the error beside the 0.1% band, and the mode0 pin."""
    table = wave.read(run.path, ["mode", "output"])
    time = [moment * 1e6 for moment in table["time"]]
    output = table["output"]
    figure, (full, error, pin) = plt.subplots(3, 1, figsize=SIZE, sharex=True, height_ratios=[3, 2, 1])
    full.plot(time, output)
    full.set_ylabel("out (V)")

    for start, end, mode in ((1.0, 5.99, "quiet"), (6.0, 11.0, "fast")):
        final = wave.at(table["time"], output, end * 1e-6)
        shown = [index for index, moment in enumerate(time) if start <= moment <= end]
        error.plot([time[index] for index in shown], [1e3 * (output[index] - final) for index in shown], color="C0")
        band_mv = 1e3 * settle.BAND * final
        error.fill_between([start, end], -band_mv, band_mv, color="0.85")
        recovery = run.figures[f"recovery_{mode}_us"]
        kick = run.figures[f"kick_{mode}_mv"]
        full.annotate(f"to {mode}: kick {kick:.0f} mV, recovery {recovery:.2f} us", (start, final),
                      xytext=(8, -40), textcoords="offset points", fontsize=7)
    error.set_ylim(-5, 5)
    error.set_ylabel("error (mV)")
    pin.plot(time, table["mode"], color="C1")
    pin.set_ylabel("mode0 (V)")
    pin.set_xlabel("time (us)")
    save(figure, "mode_change.png", "Mode change at inp = 0.55 V, out = 1.1 V, tt", "mode_change")


def trim_sweep(runs):
    """Offset against the signed trim code at each corner, with each step in that sweep's LSB below."""
    figure, (offset, step) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[3, 1])
    for run in runs:
        table = wave.read(run.path, ["sign", "magnitude", "code", "vos_mv"], scale="index")
        points = sorted((code, vos) for sign, magnitude, code, vos in
                        zip(table["sign"], table["magnitude"], table["code"], table["vos_mv"]) if not (sign == 1 and magnitude == 0))
        codes = [code for code, _ in points]
        values = [vos for _, vos in points]
        label = f"{run.corner}, LSB {run.figures['average_lsb_mv'] * 1e3:.0f} uV, range {run.figures['range_mv']:.2f} mV"
        line, = offset.plot(codes, values, label=label)
        average = run.figures["average_lsb_mv"]
        step.plot(codes[1:], [(later - earlier) / average for earlier, later in zip(values, values[1:])], color=line.get_color())

    offset.set_ylabel("v(out)/2 - v(inp) (mV)")
    offset.legend(fontsize=7)
    offset.grid(color="0.9")
    step.set_ylabel("step (LSB)")
    step.set_ylim(0, 2)
    step.set_xlabel("signed trim code (negative: trim6 = 1)")
    save(figure, "trim_sweep.png", "Offset against trim code, fast mode", "trim_sweep")


def wake(runs):
    """Output and v(nr) after the release of power-down at each trim code, with the error beside the 0.1% band."""
    figure, (full, error, bias) = plt.subplots(3, 1, figsize=SIZE, sharex=True, height_ratios=[3, 2, 2])
    for run in runs:
        table = wave.read(run.path, ["output", "nr"])
        time = [moment * 1e6 for moment in table["time"]]
        shown = [index for index, moment in enumerate(time) if 14 <= moment <= 20]
        final = wave.at(table["time"], table["output"], table["time"][-1])
        label = f"code {run.trim:+d}, awake after {run.figures['wake_us']:.2f} us"
        line, = full.plot([time[index] for index in shown], [table["output"][index] for index in shown], label=label)
        error.plot([time[index] for index in shown], [1e3 * (table["output"][index] - final) for index in shown],
                   color=line.get_color())
        bias.plot([time[index] for index in shown], [1e3 * table["nr"][index] for index in shown], color=line.get_color())
        band_mv = 1e3 * settle.BAND * final

    error.fill_between([15, 20], -band_mv, band_mv, color="0.85")
    for axis in (full, error, bias):
        axis.axvline(15, color="0.5", linewidth=0.8, linestyle=":")
    full.set_ylabel("out (V)")
    full.legend(fontsize=7)
    error.set_ylim(-5, 5)
    error.set_ylabel("error (mV)")
    bias.set_ylabel("v(nr) (mV)")
    bias.set_xlabel("time (us), power-down released into fast mode at 15 us")
    save(figure, "wake.png", "Wake-up from power-down at inp = 0.55 V, tt", "wake")


def noise(runs):
    """Input-referred noise density in each mode at each corner, with the 100 kHz figure marked."""
    figure, axis = plt.subplots(figsize=SIZE)
    colors = {corner: f"C{number}" for number, corner in enumerate(NOISE_CORNERS)}
    for run in runs:
        table = wave.read(run.path, ["input"], scale="frequency")
        shown = [index for index, hertz in enumerate(table["frequency"]) if hertz <= NOISE_TOP_HZ * (1 + 1e-6)]
        mode = "quiet" if run.quiet else "fast"
        label = f"{run.corner}, {mode}, {run.figures['en_nv']:.1f} nV/rtHz at 100 kHz, {run.figures['out_uv']:.0f} uV rms out"
        axis.loglog([table["frequency"][index] for index in shown], [1e9 * table["input"][index] for index in shown],
                    color=colors[run.corner], linestyle="-" if run.quiet else "--", label=label)

    axis.axvline(1e5, color="0.5", linewidth=0.8, linestyle=":")
    axis.grid(which="both", color="0.9")
    axis.set_xlim(1e3, NOISE_TOP_HZ)
    axis.set_ylim(10, 100)
    axis.set_yticks([10, 20, 30, 50, 100])
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_xlabel("frequency (Hz); out integrated from 1 kHz to 1 GHz")
    axis.legend(fontsize=7)
    save(figure, "noise.png", "Input-referred noise density, gain 2, 10 pF, code 0", "noise")


def main():
    settle_runs = [Run("settle", corner, "settle", ["rise_ns", "fall_ns"]) for corner in STEP_CORNERS]
    loop_runs = [Run("loopgain", "tt", "loopgain", ["pm_deg", "crossover_mhz"], quiet=quiet) for quiet in (0, 1)]
    startup_runs = [Run("startup", corner, "startup", ["bias_us", "entry_vdd"]) for corner in STARTUP_CORNERS]
    mode_run = Run("mode_change", "tt", "mode_change",
                   ["recovery_quiet_us", "recovery_fast_us", "kick_quiet_mv", "kick_fast_mv"])
    trim_runs = [Run("trim_sweep", corner, "trim_sweep", ["average_lsb_mv", "range_mv"]) for corner in TRIM_CORNERS]
    wake_runs = [Run("wake", "tt", "wake", ["wake_us"], quiet=0, trim=code, ramp=0) for code in WAKE_CODES]
    noise_runs = [Run("noise", corner, "noise", ["en_nv", "out_uv"], quiet=quiet) for corner in NOISE_CORNERS for quiet in (1, 0)]

    try:
        run_all([*settle_runs, *loop_runs, *startup_runs, mode_run, *trim_runs, *wake_runs, *noise_runs])
        PLOT_FOLDER.mkdir(parents=True, exist_ok=True)
        step_response(settle_runs)
        loop_gain(*loop_runs)
        startup(startup_runs)
        mode_change(mode_run)
        trim_sweep(trim_runs)
        wake(wake_runs)
        noise(noise_runs)
    except (PlotError, wave.WaveError) as error:
        print(f"plots: Error: {error}", flush=True)
        return 1
    print("plots: done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
