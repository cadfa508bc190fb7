#!/usr/bin/env python3
# ============================================================================
# plots.py  datasheet plots and trim tables from simulation runs
# ============================================================================
"""Run the benches behind the datasheet's plots and tables, and write them to doc/plots/.

    python3 scripts/plots.py
"""

import io
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import trim  # noqa: E402
from measure import MeasureError, read_values  # noqa: E402

CONFIG = "signoff/dabram.toml"
CORNERS = ROOT / "signoff/corners.limits.toml"
BUILD = ROOT / "build/plots"
OUT = ROOT / "doc/plots"
GDS = ROOT / "build/layout/dabram_core.gds"
TOP = "dabram_core"
LAYER_COLOURS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

VDD = 0.8
JOBS = 2
CODES = list(trim.CODES)
ACCESS_LIMIT_NS = 20
MARGIN_LIMIT_NS = 2
SNM_AGREEMENT_MV = 0.5
STOP = re.compile(r"Timestep too small|simulation\(s\) aborted")

# read of a 0 in the worst-case column, at the second clock edge
WAVES = ["v(clk)", f"v(rwl{trim.ROW})", f"v(rbl{trim.ZERO_COLUMN})", "v(sae)", f"v(q{trim.ZERO_COLUMN})"]
READ_EDGE_NS = trim.FIRST_EDGE_NS + trim.PERIOD_NS
BUTTERFLY = ["v(xa.q)", "v(xa.qb)", "v(xb.q)", "v(xb.qb)"]

WIDTH_IN = 6.3
DPI = 120
MAX_BYTES = 150_000


class PlotError(MeasureError):
    """A run or a file can't give what a plot or a table needs."""


# ----------------------------------------------------------------------------
# parsing
# ----------------------------------------------------------------------------
def read_wrdata(path, names):
    """{scale and each name: [values]} of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames; the columns must be exactly the scale and the names asked for."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0][1:]] != [name.lower() for name in names]:
        raise PlotError(f"{path} does not hold the columns {' '.join(names)}")
    header = lines[0]
    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise PlotError(f"{path} line {number} has {len(words)} columns, not {len(header)}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in numbers):
            raise PlotError(f"{path} line {number} is not finite")
        for name, value in zip(header, numbers):
            columns[name].append(value)
    if len(lines) < 3:
        raise PlotError(f"{path} holds fewer than two points")
    return {"scale": columns[header[0]]} | {name: columns[found] for name, found in zip(names, header[1:])}


def run_values(out, bench):
    """(run folder, printed values) of the one run that `signoff sim` left for a bench; a deck
    prints into run.log and a command bench into command.log."""
    runs = sorted(path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir())
    if len(runs) != 1:
        raise PlotError(f"{len(runs)} runs of {bench} in {out}, one expected")
    logs = [runs[0] / name for name in ("run.log", "command.log") if (runs[0] / name).is_file()]
    if len(logs) != 1:
        raise PlotError(f"no single log of {bench} in {runs[0]}")
    text = logs[0].read_text(errors="replace")
    if trim.log_errors(text):
        raise PlotError(f"the {bench} run stopped; see {logs[0]}")
    return runs[0], read_values(text)


def need(values, names, where):
    if missing := [name for name in names if name not in values]:
        raise PlotError(f"{where} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def sae_delays(values):
    """START to SAE in ns at each code, from the sedelay bench."""
    return need(values, [f"delay_c{code}_ns" for code in CODES], "the sedelay bench")


def code_reads(values, trip_v):
    """The read result of each code of an all-code run, as the trim search judges it."""
    return {code: trim.read_result(trim.tagged(values | {"trip_v": trip_v}, trim.tag(code))) for code in CODES}


def finished_codes(values, codes, log, status):
    """The codes of an all-code run whose transient reached its end. ngspice goes on to the next
    code after a stopped transient, and the stopped code lacks its end-of-run measures. Nothing is
    taken from a run that crashed, printed another error, or stopped more often than codes are missing."""
    other = [line for line in trim.log_errors(log) if not STOP.search(line)]
    if status or other:
        return []
    done = [code for code in codes if all(f"{name}{trim.tag(code)}" in values for name in trim.REQUIRED)]
    stops = max(log.count("Timestep too small"), log.count("simulation(s) aborted"))
    if stops > len(codes) - len(done):
        return []
    return done


def butterfly_squares(sweep, q_a, qb_a, q_b, qb_b):
    """Largest square in each lobe of the butterfly by the rotated-axis method, as the hold_snm
    bench measures it: {lobe: (side in V, corner on curve a, corner on curve b)}. Both curves are
    sampled on the same 45-degree lines, so the two corners of each square are its diagonal."""
    lobes = {}
    for lobe, inside, pick in (("left", lambda u: u <= 0, max), ("right", lambda u: u >= 0, min)):
        points = [index for index, u in enumerate(sweep) if inside(u)]
        if not points:
            raise PlotError(f"the butterfly sweep has no point in the {lobe} lobe")
        gap = lambda index: (q_a[index] + qb_a[index] - q_b[index] - qb_b[index]) / math.sqrt(2)
        index = pick(points, key=gap)
        side = abs(gap(index)) / math.sqrt(2)
        lobes[lobe] = (side, (q_a[index], qb_a[index]), (q_b[index], qb_b[index]))
    return lobes


def limiting_lobe(lobes):
    """The lobe with the smaller square, whose side is the hold SNM."""
    return min(lobes, key=lambda lobe: lobes[lobe][0])


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def corners():
    found = tomllib.loads(CORNERS.read_text())["corner"]
    return [(corner["name"], corner["temp"]) for corner in found]


def where(corner, temp):
    return f"{corner}, {VDD:g} V, {temp:g} C"


def signoff_sim(bench, corner, temp):
    """One bench at one corner at 0.8 V, nominal, on one core. The exit status also carries the
    rows that the bench feeds, so the run is judged by its log instead."""
    out = BUILD / f"{bench}-{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"vdd={VDD:g}",
               "--at", f"temp={temp:g}", "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (BUILD / f"{bench}-{corner}.log").write_text(done.stdout + done.stderr)
    folder, values = run_values(out, bench)
    return " ".join(command), out, folder, values


def ngspice(folder, name, text, init):
    """One deck of our own, with the kit's models loaded from a signoff run's .spiceinit; (log, exit status)."""
    if not (init / ".spiceinit").is_file():
        raise PlotError(f"no .spiceinit in {init}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(init)})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return log, done.returncode


def simulate(folder, name, text, init):
    """A deck that must run through; any ngspice error fails."""
    log, status = ngspice(folder, name, text, init)
    if status or trim.log_errors(log):
        raise trim.SimulationStopped(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return read_values(log)


def wave_file(code):
    return f"read_{code:03b}.dat"


def with_waveforms(text, codes):
    """The trim read deck with the read's nodes written out after each code's transient."""
    lines = []
    reads = iter(codes)
    for line in text.split("\n"):
        lines.append(line)
        if line == ".control":
            lines += ["set wr_singlescale", "set wr_vecnames"]
        elif line.startswith("tran "):
            code = next(reads, None)
            if code is None:
                raise PlotError("the read deck has more transients than codes")
            lines.append(f"wrdata {wave_file(code)} {' '.join(WAVES)}")
    if next(reads, None) is not None:
        raise PlotError("the read deck has fewer transients than codes")
    return "\n".join(lines)


def trim_corner(corner, temp):
    """The trim search at one corner, then every code read in one run with the trip from the
    one-instance DC deck, which stands for the deciding latch at nominal."""
    command, out, folder, searched = signoff_sim("trim", corner, temp)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise PlotError(f"the trim run left no {path.name} in {folder}")
    init = out / "spice"
    work = BUILD / f"reads-{corner}"

    trip_v, = need(simulate(work, "trip", trim.trip_deck(header, netlist, temp), init), ["trip_v"], f"the trip deck at {corner}")

    # a stopped code is read again at the next tolerance, as in the trim search
    values, pending, commands = {}, CODES, [command]
    for attempt, tolerance in enumerate(trim.TOLERANCES):
        name = "codes" + f"_retry{attempt}" * bool(attempt)
        text = with_waveforms(trim.deck(header, netlist, pending, temp, tolerance, trip=True, trip_v=trip_v), pending)
        log, status = ngspice(work, name, text, init)
        commands.append(f"ngspice -b {(work / name).relative_to(ROOT)}.sp")
        found = read_values(log)
        done = finished_codes(found, pending, log, status)
        values |= {key: value for key, value in found.items() for code in done if key.endswith(trim.tag(code))}
        pending = [code for code in pending if code not in done]
        if not pending:
            break
        if attempt == len(trim.TOLERANCES) - 1:
            raise trim.SimulationStopped(f"ngspice stopped at code {', '.join(f'{code:03b}' for code in pending)} "
                                         f"at {corner} at every tolerance; see {work}")
        print(f"{corner}: code {', '.join(f'{code:03b}' for code in pending)} stopped in {name}; "
              f"reading again with {trim.TOLERANCES[attempt + 1]}", flush=True)

    reads = code_reads(values, trip_v)
    kept = int(searched["kept_code"]) if searched.get("trim_pass") == 1 and "kept_code" in searched else None
    print(f"{where(corner, temp)}: trip {trip_v:.4f} V, kept code "
          + (f"{kept:03b}" if kept is not None else "none (the part fails trim)"), flush=True)
    times = {code: trim.tagged(values, trim.tag(code)) for code in CODES}
    return {"corner": corner, "temp": temp, "trip_v": trip_v, "kept": kept, "reads": reads, "times": times, "folder": work,
            "searched": searched, "commands": commands}


def sedelay_corner(corner, temp):
    command, _, _, values = signoff_sim("sedelay", corner, temp)
    return {"corner": corner, "temp": temp, "delays": sae_delays(values), "commands": [command]}


def hold_butterfly():
    """The hold_snm bench's own deck, with the two curves written out after its sweep."""
    command, out, folder, values = signoff_sim("hold_snm", "tt", 27)
    printed, = need(values, ["hold_snm_mv"], "the hold_snm bench")
    lines = []
    for line in (folder / "run.sp").read_text().split("\n"):
        if line.strip() == ".include cells.spice":
            line = f".include {folder / 'cells.spice'}"
        lines.append(line)
        if line == ".control":
            lines += ["set wr_singlescale", "set wr_vecnames"]
        elif line.startswith("dc VU"):
            lines.append(f"wrdata butterfly.dat {' '.join(BUTTERFLY)}")
    text = "\n".join(lines)
    if "wrdata" not in text or str(folder / "cells.spice") not in text:
        raise PlotError(f"the hold_snm deck in {folder} has no cells include or no sweep")

    work = BUILD / "butterfly"
    rerun, = need(simulate(work, "butterfly", text, out / "spice"), ["hold_snm_mv"], "the butterfly deck")
    curves = read_wrdata(work / "butterfly.dat", BUTTERFLY)
    lobes = butterfly_squares(curves["scale"], *(curves[name] for name in BUTTERFLY))
    snm_mv = lobes[limiting_lobe(lobes)][0] * 1000
    if max(abs(rerun - printed), abs(snm_mv - printed)) > SNM_AGREEMENT_MV:
        raise PlotError(f"hold SNM {printed:.2f} mV from the bench, {rerun:.2f} mV rerun, {snm_mv:.2f} mV from the curves")
    print(f"{where('tt', 27)}: hold SNM {printed:.1f} mV (left lobe {lobes['left'][0] * 1000:.1f} mV, "
          f"right lobe {lobes['right'][0] * 1000:.1f} mV)", flush=True)
    return {"curves": curves, "lobes": lobes, "snm_mv": printed,
            "commands": [command, f"ngspice -b {(work / 'butterfly.sp').relative_to(ROOT)}"]}


# ----------------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------------
def figure(height_in, columns=1, rows=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "lines.linewidth": 1.2})
    return pyplot.subplots(rows, columns, figsize=(options.pop("width", WIDTH_IN), height_in), dpi=DPI, **options)


def save(fig, name, source, commands):
    """PNG of 256 colours, with where it came from in its footer and in its text chunks."""
    from PIL import Image, PngImagePlugin
    import matplotlib.pyplot as pyplot

    fig.text(0.005, 0.005, f"Generated by scripts/plots.py from {source}", fontsize=5.5, color="0.45")
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(fig)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(256)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "scripts/plots.py")
    info.add_text("Source", "\n".join(commands))
    path = OUT / name
    image.save(path, optimize=True, pnginfo=info)
    if path.stat().st_size > MAX_BYTES:
        raise PlotError(f"{path} is {path.stat().st_size} bytes, above {MAX_BYTES}")
    return path


def plot_butterfly(hold):
    from matplotlib.patches import Rectangle

    fig, axes = figure(4.4, width=4.4)
    curves = hold["curves"]
    axes.plot(curves["v(xa.q)"], curves["v(xa.qb)"], color="tab:blue", label="QB against Q")
    axes.plot(curves["v(xb.q)"], curves["v(xb.qb)"], color="tab:orange", label="Q against QB")

    limiting = limiting_lobe(hold["lobes"])
    for lobe, (side, (x_a, y_a), (x_b, y_b)) in hold["lobes"].items():
        x, y = min(x_a, x_b), min(y_a, y_b)
        axes.add_patch(Rectangle((x, y), side, side, fill=False, color="black",
                                 linewidth=1.4 if lobe == limiting else 0.8, linestyle="-" if lobe == limiting else "--"))
        axes.annotate(f"{side * 1000:.1f} mV", (x + side / 2, y + side / 2), ha="center", va="center", fontsize=7)

    axes.set_xlim(0, VDD)
    axes.set_ylim(0, VDD)
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Hold butterfly, SNM {hold['snm_mv']:.1f} mV\n{where('tt', 27)}, extracted bitcell")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    return save(fig, "butterfly.png", "signoff sim hold_snm --corner tt and its deck with the curves written out",
                hold["commands"])


def plot_read(result):
    code = result["kept"]
    if code is None:
        raise PlotError("the trim search at tt kept no code, so there is no read to show")
    waves = read_wrdata(result["folder"] / wave_file(code), WAVES)
    read = result["reads"][code]
    start, end = READ_EDGE_NS - 5, READ_EDGE_NS + 25
    window = [index for index, value in enumerate(waves["scale"]) if start <= value * 1e9 <= end]
    if not window:
        raise PlotError(f"the read at code {code:03b} holds no point from {start} ns to {end} ns")
    times = [waves["scale"][index] * 1e9 for index in window]
    trace = lambda name: [waves[name][index] for index in window]

    fig, (upper, lower) = figure(4.4, rows=2, sharex=True)
    upper.plot(times, trace("v(clk)"), color="tab:blue", label="CLK")
    upper.plot(times, trace(f"v(rwl{trim.ROW})"), color="tab:orange", label=f"RWL{trim.ROW}")
    upper.plot(times, trace("v(sae)"), color="tab:red", label="SAE")
    lower.plot(times, trace(f"v(rbl{trim.ZERO_COLUMN})"), color="tab:purple", label=f"RBL{trim.ZERO_COLUMN}")
    lower.plot(times, trace(f"v(q{trim.ZERO_COLUMN})"), color="tab:green", label=f"Q{trim.ZERO_COLUMN}")
    lower.axhline(result["trip_v"], color="0.3", linestyle="--", linewidth=0.8)
    lower.annotate(f"latch trip {result['trip_v']:.3f} V", (start, result["trip_v"]), xytext=(2, 3),
                   textcoords="offset points", fontsize=7)

    # SAE and the trip crossing, with the margin between them
    sae_at = result["times"][code]["t_sae"] * 1e9
    for axes in (upper, lower):
        axes.axvline(sae_at, color="0.5", linestyle=":", linewidth=0.8)
    if read["margin_ns"] is not None:
        trip_at = result["times"][code]["t_trip"] * 1e9
        lower.axvline(trip_at, color="0.5", linestyle=":", linewidth=0.8)
        lower.annotate(f"margin {read['margin_ns']:.2f} ns", ((trip_at + sae_at) / 2, 0.05 * VDD), ha="center", fontsize=7)

    for axes in (upper, lower):
        axes.set_ylabel("voltage (V)")
        axes.set_ylim(-0.05, VDD * 1.1)
        axes.grid(alpha=0.3)
    upper.legend(loc="center right")
    lower.legend(loc="lower left")
    lower.set_xlabel("time (ns)")
    lower.set_xlim(start, end)
    access = f", access {read['access_ns']:.2f} ns" if read["access_ns"] is not None else ""
    upper.set_title(f"Read of a 0 at kept code {code:03b}{access}\n{where(result['corner'], result['temp'])}, extracted leaves")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    return save(fig, "read_waveform.png", f"signoff sim trim --corner tt and its all-code read deck, code {code:03b}",
                result["commands"])


def plot_trim_codes(results):
    from matplotlib.transforms import blended_transform_factory

    fig, (access_axes, margin_axes) = figure(3.6, columns=2)
    wrong_label = "reads wrongly"
    for result in results:
        label = f"{result['corner']}, {result['temp']:g} C"
        for axes, figure_name in ((access_axes, "access_ns"), (margin_axes, "margin_ns")):
            points = [(code, result["reads"][code][figure_name]) for code in CODES]
            line, = axes.plot([code for code, value in points if value is not None],
                              [value for code, value in points if value is not None], marker="o", markersize=3, label=label)
            kept = result["kept"]
            if kept is not None and result["reads"][kept][figure_name] is not None:
                axes.plot([kept], [result["reads"][kept][figure_name]], marker="o", markersize=8, fillstyle="none",
                          color=line.get_color(), linestyle="none")

            # a wrong read with no value is marked on the axis
            edge = blended_transform_factory(axes.transData, axes.transAxes)
            for code, value in points:
                if result["reads"][code]["correct"]:
                    continue
                if value is None:
                    axes.plot([code], [0.03], marker="x", color="red", transform=edge, label=wrong_label)
                else:
                    axes.plot([code], [value], marker="x", color="red", markersize=7, label=wrong_label)
                wrong_label = "_"

    access_axes.axhline(ACCESS_LIMIT_NS, color="red", linestyle="--", linewidth=0.9)
    access_axes.annotate(f"{ACCESS_LIMIT_NS} ns max", (7, ACCESS_LIMIT_NS), xytext=(0, -9), textcoords="offset points",
                         ha="right", fontsize=7, color="red")
    margin_axes.axhline(MARGIN_LIMIT_NS, color="red", linestyle="--", linewidth=0.9)
    margin_axes.annotate(f"{MARGIN_LIMIT_NS} ns min", (7, MARGIN_LIMIT_NS), xytext=(0, 3), textcoords="offset points",
                         ha="right", fontsize=7, color="red")
    for axes, title in ((access_axes, "Read access (ns)"), (margin_axes, "Sense margin past the trip (ns)")):
        axes.set_xticks(CODES, [f"{code:03b}" for code in CODES])
        axes.set_xlabel("trim code")
        axes.set_ylabel(title)
        axes.set_ylim(bottom=min(0, axes.get_ylim()[0]))
        axes.grid(alpha=0.3)
    access_axes.legend(loc="upper left")
    wrong = "" if wrong_label == "_" else ", every code reads correctly"
    fig.suptitle(f"Read access and sense margin against trim code at {VDD:g} V, every corner at its own temperature,\n"
                 f"extracted leaves, large circle at the code kept by the trim search at 27 C{wrong}", fontsize=9)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    commands = [command for result in results for command in result["commands"]]
    return save(fig, "trim_codes.png", f"signoff sim trim --corner {','.join(result['corner'] for result in results)}"
                " and an all-code read deck at each corner", commands)


# ----------------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------------
def kit_view(name=TOP):
    """KLayout's view of one cell with the kit's layer properties, and the cell's box in um."""
    import klayout.lay as lay

    colours = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / LAYER_COLOURS
    if not colours.is_file():
        raise PlotError(f"no kit layer properties at {colours}")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false"),
                       ("cell-box-visible", "false")):
        view.set_config(key, value)
    cell = view.active_cellview().cell
    if cell.name != TOP:
        raise PlotError(f"the top cell of {GDS} is {cell.name}, not {TOP}")
    if name != TOP:
        shown = view.active_cellview().layout().cell(name)
        if shown is None:
            raise PlotError(f"{GDS} has no cell {name}")
        view.select_cell(shown.cell_index(), 0)
        view.max_hier()
        cell = shown
    return view, cell.dbbox()


def render_plain(axes, name=TOP):
    """Each drawing layer in a colour of its own, for a klayout module without its view."""
    import klayout.db as db
    import matplotlib
    from matplotlib.collections import PolyCollection

    layout = db.Layout()
    layout.read(str(GDS))
    cell = layout.cell(name)
    if cell is None:
        raise PlotError(f"{GDS} has no cell {name}")
    drawing = sorted((info.layer, info.datatype, index) for index, info in
                     ((index, layout.get_info(index)) for index in layout.layer_indexes()) if info.datatype == 0)
    palette = matplotlib.colormaps["tab20"]
    for number, (layer, _, index) in enumerate(drawing):
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        shapes = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.resolved_holes().each_point_hull()]
                  for polygon in region.each()]
        axes.add_collection(PolyCollection(shapes, facecolor=palette(number % 20), edgecolor="none", alpha=0.35))
    return cell.dbbox()


def plot_layout(name=TOP, file="layout.png", title="Drawn core"):
    import matplotlib.image

    if not GDS.is_file():
        raise PlotError(f"no {GDS.relative_to(ROOT)}; run make layout")
    fig, axes = figure(5.2)
    try:
        view, box = kit_view(name)
        how = "the kit's layer colours"
    except (ImportError, PlotError) as error:
        print(f"layout: no kit colours ({error}), so each layer is drawn in a plain colour", flush=True)
        view, box, how = None, render_plain(axes, name), "a plain colour for each drawing layer"
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{title} {name}, {box.width():.2f} um by {box.height():.2f} um, {how}")
    fig.tight_layout(rect=(0, 0.02, 1, 1))

    # KLayout draws at the axes' own size in pixels, because a resampled hatch pattern no longer compresses
    if view is not None:
        fig.canvas.draw()
        extent = axes.get_window_extent()
        image = BUILD / f"{name}-view.png"
        view.save_image_with_options(str(image), round(extent.width), round(extent.height), 0, 0, 0, box, False)
        axes.imshow(matplotlib.image.imread(image), extent=(box.left, box.right, box.bottom, box.top),
                    interpolation="nearest")
    return save(fig, file, f"{GDS.relative_to(ROOT)} (make layout), cell {name}",
                [f"KLayout view of {GDS.relative_to(ROOT)}, cell {name}, {how}"])


def plot_layouts():
    return [plot_layout(), plot_layout("dabram_tile", "tile.png", "Mirrored 2 x 2 tile of the bitcell,")]


# ----------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------
def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    return done.stdout.strip() or "unknown"


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def read_cell(result, code, figure_name):
    read = result["reads"][code]
    value = read[figure_name]
    shown = "none" if value is None else f"{value:.2f}"
    if not read["correct"]:
        shown += " (wrong)"
    return shown + (" (kept)" if code == result["kept"] else "")


def tables(trims, delays, hold):
    header = ["Code"] + [f"{result['corner']}, {result['temp']:g} C" for result in trims]
    commands = [command for group in (trims, delays, [hold]) for result in group for command in result["commands"]]
    lines = [
        "..",
        f"   Generated by scripts/plots.py (make plots) on commit {commit()}; edit the script, not this file.",
        f"   Every run is at {VDD:g} V, each corner at its own temperature, without mismatch:",
        "",
        *[f"   {command}" for command in commands],
        "",
        f"Every corner below is taken at {VDD:g} V and at its own temperature, so ff is shown at {VDD:g} V and not at its",
        "own supply. The delay from START to SAE of the delay line alone, with 80 fF on SAE, is given below for every",
        "trim code. The delay line is simulated as a schematic.",
        "",
        *list_table(f"SAE delay (ns) at {VDD:g} V", header,
                    [[f"{code:03b}"] + [f"{result['delays'][code]:.2f}" for result in delays] for code in CODES]),
        f"Read access and sense margin are measured in the trim read circuit at {VDD:g} V, with the bitcell, the sense",
        "column and the write driver extracted. Every code is read in turn at each corner's own temperature. Access",
        f"runs from CLK to the later of Q{trim.ONE_COLUMN} and Q{trim.ZERO_COLUMN} at 50 %, and margin is SAE at 50 % less the time "
        f"RBL{trim.ZERO_COLUMN} crosses",
        "the sense latch's trip. The code that the trim search keeps at 27 C is marked (kept), and a code that reads",
        "wrongly is marked (wrong).",
        "",
        *list_table(f"Read access (ns) at {VDD:g} V", header,
                    [[f"{code:03b}"] + [read_cell(result, code, "access_ns") for result in trims] for code in CODES]),
        "The sense margin of the same reads is given below.",
        "",
        *list_table(f"Sense margin (ns) at {VDD:g} V", header,
                    [[f"{code:03b}"] + [read_cell(result, code, "margin_ns") for result in trims] for code in CODES]),
    ]
    path = OUT / "tables.rst"
    path.write_text("\n".join(lines))
    return path


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def report(trims, delays):
    for result, delay in zip(trims, delays):
        searched = result["searched"]
        held = ", ".join(f"{name} {searched[name]:.3f}" for name in ("read_access_ns", "sense_margin_ns") if name in searched)
        print(f"{where(result['corner'], result['temp'])}, trip {result['trip_v']:.4f} V, kept "
              + (f"{result['kept']:03b}" if result["kept"] is not None else "none")
              + (f" (trim bench at the kept code: {held})" if held else ""))
        for code in CODES:
            read = result["reads"][code]
            access = "none" if read["access_ns"] is None else f"{read['access_ns']:.3f} ns"
            margin = "none" if read["margin_ns"] is None else f"{read['margin_ns']:.3f} ns"
            print(f"  code {code:03b}: {'correct' if read['correct'] else 'wrong  '}  access {access:>10}  "
                  f"margin {margin:>10}  SAE delay {delay['delays'][code]:.3f} ns")


def main():
    started = time.monotonic()
    if not GDS.is_file():
        raise PlotError(f"no {GDS.relative_to(ROOT)}; run make layout")
    BUILD.mkdir(parents=True, exist_ok=True)
    OUT.mkdir(parents=True, exist_ok=True)

    # the drawings alone, without a simulation
    if sys.argv[1:] == ["--layout"]:
        for path in plot_layouts():
            print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size} bytes)")
        return 0

    # the long trim corners first, two runs at a time
    points = corners()
    with ThreadPoolExecutor(JOBS) as pool:
        trim_jobs = [pool.submit(trim_corner, corner, temp) for corner, temp in points]
        delay_jobs = [pool.submit(sedelay_corner, corner, temp) for corner, temp in points]
        hold_job = pool.submit(hold_butterfly)
    failures = [job.exception() for job in trim_jobs + delay_jobs + [hold_job] if job.exception()]
    for error in failures:
        print(f"plots: {error}", file=sys.stderr)
    if failures:
        return 1
    trims = [job.result() for job in trim_jobs]
    delays = [job.result() for job in delay_jobs]
    hold = hold_job.result()

    report(trims, delays)
    typical = [result for result in trims if result["corner"] == "tt"]
    if not typical:
        raise PlotError("the corners hold no tt, where the read is shown")
    written = [plot_butterfly(hold), plot_read(typical[0]), plot_trim_codes(trims), *plot_layouts(),
               tables(trims, delays, hold)]
    for path in written:
        print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size} bytes)")
    print(f"plots: {time.monotonic() - started:.0f} s wall time")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
