import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402

START = "<!-- characteristics: written by doc/datasheet.py -->"
END = "<!-- end of characteristics -->"

NOMINAL = "tt"
SENSORS = (50, 71, 100, 141, 200, 283, 400)  # kOhm, the model's error points
PARTS = ("amplifier", "bias", "arms", "comparator", "reference", "sensor", "other")
PERIODS = 50  # triangle periods a conversion

# PLOTS
SIZE = (800 / 90, 320 / 90)  # inches, 800 x 320 px
DPI = 90
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# Benches whose figures come from the model or from the counter, not from a netlist of cells.
LABELS = {"model": "model", "counter": "RTL in Icarus", "flow": "routed counter"}
UNCORNERED = ("counter", "flow")

PRINTED = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
PLACE = re.compile(r"^([a-z]\w*?)(?:[ _]sample[ _](\d+))?$")


class ReportError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Where:
    """A corner, or one mismatch sample at a corner."""

    corner: str
    sample: int = 0

    @classmethod
    def parse(cls, text):
        """From values.csv ("ss_cold sample 3") or a run folder ("ss_cold_sample_3"); None for a statistic."""
        match = PLACE.match(text.strip())
        return cls(match.group(1), int(match.group(2) or 0)) if match else None

    def __str__(self):
        return f"{self.corner} sample {self.sample}" if self.sample else self.corner

    @property
    def folder(self):
        return f"{self.corner}_sample_{self.sample}" if self.sample else self.corner


@dataclass(frozen=True)
class Line:
    """One row of the characteristics table."""

    parameter: str
    conditions: str
    figures: tuple  # row figures, or (printed figure, row figure beside it)
    unit: str
    shown: str = "typ max"
    form: str = ".3g"
    rows: tuple = ()  # rows of the specification whose limit is printed
    label: str = None
    scale: float = 1.0
    inverse: bool = False  # the table gives scale / value


CHARACTERISTICS = (
    Line("Error after trim", "50 to 400 kOhm, 1.62 to 1.98 V, quantization bound included",
         ("model.error_after_trim_pct",), "% of reading", rows=("error_after_trim", "error_after_trim_mismatch", "error_after_trim_stretch")),
    Line("Error before trim (not binding)", "reading D R_ref at 50 kOhm",
         (("model.untrimmed_50k_pct", "model.error_after_trim_pct"),), "% of reading", shown="min typ max"),
    Line("Error before trim (not binding)", "reading D R_ref at 400 kOhm",
         (("model.untrimmed_400k_pct", "model.error_after_trim_pct"),), "% of reading", shown="min typ max"),
    Line("Reading before trim at 200 kOhm", "D R_ref / R_sen, settled loop",
         ("settled.duty_ratio",), "", shown="min typ max", form=".5f"),
    Line("RMS code noise", "200 kOhm, one conversion, quantization excluded",
         ("model.noise_rms_ohm",), "Ohm", rows=("code_noise", "code_noise_stretch"),
         label="model, estimated from .noise"),
    Line("Code change with supply", "200 kOhm, 1.62 to 1.98 V",
         ("supply.code_change_pct",), "% of reading", rows=("supply_change",)),
    Line("Code shift under supply ripple",
         "200 kOhm, 100 mV peak-to-peak 1 MHz square, first two periods after the ripple starts from a settled loop",
         ("settled.code_shift_pct",), "% of reading", rows=("supply_ripple",)),
    Line("Reading change with SW capacitance", "3 to 15 pF, worst of 50 and 400 kOhm",
         ("precharge.pct_per_pf",), "% of reading per pF", form=".2g"),
    Line("Loop phase margin", "50 to 400 kOhm",
         ("loop.phase_margin_deg",), "deg", shown="min typ", rows=("phase_margin",),
         label="model, loop gain from transistor AC"),
    Line("Triangle frequency", "1.62 to 1.98 V",
         (("twg.f_tri_hz", "twg.periods"), ("twg_supply.f_lo_hz", "twg_supply.f_change_pct"),
          ("twg_supply.f_hi_hz", "twg_supply.f_change_pct")), "kHz", shown="min typ max", scale=1e-3),
    Line("Conversion time", "50 triangle periods",
         (("twg.f_tri_hz", "twg.periods"), ("twg_supply.f_lo_hz", "twg_supply.f_change_pct"),
          ("twg_supply.f_hi_hz", "twg_supply.f_change_pct")), "ms", shown="min typ max", scale=PERIODS * 1e3,
         inverse=True),
    Line("Supply current", "200 kOhm, bridge and IBIAS included, at the corner's supply",
         (("settled.supply_ua", "settled.duty_ratio"),), "uA", shown="min typ max"),
    Line("Power", "1.8 V, 27 C, 200 kOhm, counter excluded",
         ("settled.analog_uw",), "uW", shown="typ", rows=("power",)),
    Line("Counter setup slack", "50 MHz, slow and fast corners, 5 % derate",
         ("flow.setup_slack_ns",), "ns", shown="min", rows=("counter_setup",)),
    Line("Counter hold slack", "slow and fast corners, 5 % derate",
         ("flow.hold_slack_ns",), "ns", shown="min", rows=("counter_hold",)),
    Line("Counter area", "standard cells without taps",
         (("flow.area_um2", "flow.violations"),), "um2", shown="typ", form=".0f"),
)


# CONFIGURATION

def load(config):
    """The configuration with the files it includes: its name, corners and rows."""
    text = tomllib.loads(config.read_text())
    corners = []
    included = text.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        corners += tomllib.loads((ROOT / name).read_text()).get("corner", [])
    corners += text.get("corner", [])
    return text.get("name", config.stem), [corner["name"] for corner in corners], results.rows(config)


# REPORT

class Run:
    """A sign-off run: its report.json, spec/values.csv and each bench run's log."""

    def __init__(self, report, config):
        self.folder = report.parent
        try:
            data = json.loads(report.read_text())
        except (OSError, ValueError) as error:
            raise ReportError(f"cannot read {report}: {error}") from error
        name, self.corners, self.rows = load(config)
        if data.get("name") != name:
            raise ReportError(f"{report} is a run of {data.get('name')!r}, not of {config}")
        self.verdict = data.get("verdict")
        self.spec = data.get("checks", {}).get("spec")
        if not self.verdict or not isinstance(self.spec, dict):
            raise ReportError(f"{report} holds no verdict or no spec check")
        self.items = {item["name"]: item for item in self.spec.get("items", [])}
        # Stretch rows gate nothing, so the sign-off reports them as notes and not as items.
        for note in self.spec.get("notes", []):
            found = re.match(r"stretch row (\w+), (met|missed) (.*)$", note)
            if found:
                name, verdict, text = found.groups()
                self.items[name] = {"name": name, "status": "pass" if verdict == "met" else "stretch missed",
                                    "text": text}
        self.drawn = results.drawn_cells(config)
        self.library = set(tomllib.loads(config.read_text()).get("library", {}).get("cells", []))
        self.values = self._values(self.folder / "spec" / "values.csv")
        self.logs = {}

    def _values(self, path):
        try:
            with path.open() as stream:
                entries = list(csv.DictReader(stream))
        except OSError as error:
            raise ReportError(f"cannot read {path}: {error}") from error
        found = {}
        for entry in entries:
            where = Where.parse(entry.get("where") or "")
            if where is None or entry.get("row") not in self.rows:
                continue
            found.setdefault(entry["row"], {})[where] = _number(entry.get("value"), f"{entry['row']} at {where}")
        return found

    def expected(self, figure):
        """Every corner and sample at which some row judges the figure."""
        places = set()
        for row in self.rows.values():
            if row["figure"] != figure or row.get("statistic"):
                continue
            corners = row.get("corners", self.corners)
            samples = row.get("samples", 0)
            places |= {Where(corner, index) for corner in corners for index in range(1, samples + 1)} if samples \
                else {Where(corner) for corner in corners}
        return places

    def judged(self, figure):
        """The figure's value at each corner and sample of its rows, from values.csv."""
        places = self.expected(figure)
        if not places:
            raise ReportError(f"{figure}: no row of the configuration judges it")
        found = {}
        for name, row in self.rows.items():
            if row["figure"] != figure or row.get("statistic"):
                continue
            for where, value in self.values.get(name, {}).items():
                if where in found and found[where] != value:
                    raise ReportError(f"{figure} at {where}: rows disagree ({found[where]} and {value})")
                found[where] = value
        missing = [str(where) for where in sorted(places - set(found), key=self.order)]
        if missing:
            shown = ", ".join(missing[:3]) + (f" and {len(missing) - 3} more" if len(missing) > 3 else "")
            raise ReportError(f"{figure}: the report has no value at {shown}")
        return {where: found[where] for where in sorted(places, key=self.order)}

    def order(self, where):
        """Corners in the configuration's order, each with its samples after it."""
        return (self.corners.index(where.corner) if where.corner in self.corners else len(self.corners), where.sample)

    def printed(self, figure, beside):
        """A figure that a bench prints beside a judged one, at each place where that one was judged."""
        bench, name = figure.split(".")
        found = {}
        for where in self.judged(beside):
            values = [_number(text, f"{figure} at {where}") for text in self._log(bench, where).get(name, [])]
            if not values:
                raise ReportError(f"{figure}: not printed at {where}")
            if len(set(values)) > 1:
                raise ReportError(f"{figure}: printed {len(values)} times at {where}, with different values")
            found[where] = values[0]
        return found

    def figure(self, source):
        return self.printed(*source) if isinstance(source, tuple) else self.judged(source)

    def _run_folder(self, bench, where):
        folder = self.folder / "spec" / bench / where.folder
        if not folder.is_dir():
            raise ReportError(f"{bench}: no run folder for {where} in {self.folder / 'spec' / bench}")
        return folder

    def _log(self, bench, where):
        if (bench, where) not in self.logs:
            folder = self._run_folder(bench, where)
            logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
            if not logs:
                raise ReportError(f"{bench}: no command.log or run.log in {folder}")
            printed = {}
            for name, text in PRINTED.findall(logs[0].read_text(errors="replace")):
                printed.setdefault(name, []).append(text)
            self.logs[(bench, where)] = printed
        return self.logs[(bench, where)]

    def netlist(self, bench, where):
        """model, the counter's own labels, or what the run's cells.spice holds."""
        if bench in LABELS:
            return LABELS[bench]
        cells = self._run_folder(bench, where) / "cells.spice"
        if not cells.is_file():
            raise ReportError(f"{bench}: no cells.spice in {cells.parent}")
        text = cells.read_text(errors="replace")
        present = {name for name in self.library if re.search(rf"^\.subckt\s+{name}\s", text, re.M | re.I)}
        extracted = {name for name in present if f"* {name}, extracted by Magic" in text}
        if present and extracted == present:
            return "extracted"
        if self.drawn and self.drawn <= extracted:
            return "extracted core"
        return "schematic"


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{what}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: not a finite number ({text})")
    return value


# TABLE

def spread(run, line):
    """Typical, least and greatest value of a line, and where its values came from."""
    places = {}
    values = []
    typical = None
    for index, source in enumerate(line.figures):
        found = run.figure(source)
        bench = (source[0] if isinstance(source, tuple) else source).split(".")[0]
        for where, value in found.items():
            shown = line.scale / value if line.inverse else value * line.scale
            values.append(shown)
            places.setdefault(where, set()).add(run.netlist(bench, where))
            if index == 0 and where == Where(NOMINAL):
                typical = shown
    if "typ" in line.shown and typical is None:
        raise ReportError(f"{line.figures[0]}: no value at {NOMINAL}")
    labels = sorted({label for found in places.values() for label in found})
    return typical, min(values), max(values), places, line.label or ", ".join(labels), bench


def source(run, label, places, bench):
    """The label, and the corners and samples behind the values."""
    if bench in UNCORNERED:
        return label
    corners = [corner for corner in run.corners if any(where.corner == corner for where in places)]
    samples = sum(1 for where in places if where.sample)
    return f"{label} ({', '.join(corners)}{f', {samples} samples' if samples else ''})"


def limit(run, line):
    parts = []
    for name in line.rows:
        if name not in run.rows:
            raise ReportError(f"row {name} is not in the configuration")
        row = run.rows[name]
        parts.append(("stretch " if row.get("stretch") else "") + results.limit(row))
    return ", ".join(dict.fromkeys(parts))


def table(run):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for line in CHARACTERISTICS:
        typical, least, greatest, places, label, bench = spread(run, line)
        cells = [f"{value:{line.form}}" if key in line.shown.split() else ""
                 for key, value in (("min", least), ("typ", typical), ("max", greatest))]
        lines.append(f"| {line.parameter} | {line.conditions} | {' | '.join(cells)} | {line.unit} | "
                     f"{limit(run, line)} | {source(run, label, places, bench)} |")
    return "\n".join(lines)


def misses(run):
    """Rows of the table that the run did not pass, with the sign-off's own words."""
    lines = []
    for line in CHARACTERISTICS:
        for name in line.rows:
            item = run.items.get(name)
            if item is None:
                raise ReportError(f"the spec check has no item for row {name}")
            if item.get("status") != "pass":
                lines.append(f"- {name}: {item.get('status')}, {item.get('text', '')}")
    return lines


def markers(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error
    if START not in text or END not in text:
        raise ReportError(f"{path} has no characteristics markers")
    return text


def characteristics(run, description):
    body = [START, f"From {description}, which ended in SIGNOFF {run.verdict}.", "", table(run)]
    missed = misses(run)
    if missed:
        body += ["", "Rows of this table that the run did not pass:", ""] + missed
    return "\n".join(body + [END])


# PLOTS

def error_plot(run, title):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    curves = {where: [run.printed(f"model.error_{sensor}k_pct", "model.error_after_trim_pct")[where]
                      for sensor in SENSORS]
              for where in run.judged("model.error_after_trim_pct")}
    for where, curve in sorted(curves.items(), key=lambda item: item[0].sample == 0):
        color = COLORS.get(where.corner)
        if where.sample:
            axes.semilogx(SENSORS, curve, color=color, lw=0.6, alpha=0.5)
        else:
            axes.semilogx(SENSORS, curve, "o-", color=color, lw=1.6, ms=3, label=where.corner)
    # The model prints the worst case's size, so the negative limits are drawn only for signed errors.
    signs = (1, -1) if any(point < 0 for curve in curves.values() for point in curve) else (1,)
    for bound, style, name in ((0.5, "-", "limit"), (0.25, "--", "stretch")):
        for sign in signs:
            axes.axhline(sign * bound, color="grey", lw=0.8, ls=style)
        axes.text(SENSORS[-1], bound, f" {name}", fontsize=7, va="bottom", ha="right", color="grey")
    if signs == (1,):
        axes.set_ylim(0, max(0.55, 1.1 * max(max(curve) for curve in curves.values())))
    axes.set_xticks(SENSORS, [str(sensor) for sensor in SENSORS])
    axes.minorticks_off()
    axes.set_xlabel("R_sen (kOhm)")
    axes.set_ylabel("error after trim (% of reading)")
    axes.legend(fontsize=7, title="thin: mismatch samples", title_fontsize=7)
    return finish(figure, title)


def noise_plot(run, title):
    corners = list(run.judged("model.noise_rms_ohm"))
    names = PARTS + ("total",)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    width = 0.8 / len(corners)
    for index, where in enumerate(corners):
        levels = [run.printed(f"model.noise_{part}_ohm", "model.noise_rms_ohm")[where] for part in PARTS]
        levels.append(run.judged("model.noise_rms_ohm")[where])
        positions = [place + (index - (len(corners) - 1) / 2) * width for place in range(len(names))]
        axes.bar(positions, levels, width, color=COLORS.get(where.corner), label=str(where))
    for bound, style, name in ((150, "-", "limit"), (60, "--", "stretch")):
        axes.axhline(bound, color="grey", lw=0.8, ls=style)
        axes.text(len(names) - 0.6, bound, name, fontsize=7, va="bottom", ha="right", color="grey")
    axes.set_xticks(range(len(names)), names)
    axes.set_ylabel("RMS code noise (Ohm)")
    axes.legend(fontsize=7)
    return finish(figure, title)


def supply_plot(run, title):
    changes = run.judged("supply.code_change_pct")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    names = [str(where) for where in changes]
    bars = axes.barh(names, list(changes.values()), color=[COLORS.get(where.corner) for where in changes])
    axes.bar_label(bars, fmt="%.3g %%", fontsize=7, padding=3)
    axes.axvline(0.3, color="grey", lw=0.8)
    axes.text(0.3, -0.45, " limit", fontsize=7, va="top", color="grey")
    axes.set_xlim(0, max(0.33, 1.1 * max(changes.values())))
    axes.invert_yaxis()
    axes.set_xlabel("code change at 200 kOhm from 1.62 to 1.98 V (% of reading)")
    return finish(figure, title)


def finish(figure, title):
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    return figure


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("report", type=Path, help="report.json of a signoff run, with its spec folder beside it")
    parser.add_argument("--commit", required=True, help="the commit that the run signed off")
    parser.add_argument("--config", type=Path, default=Path("signoff/homir.toml"))
    parser.add_argument("--label", default="", help="how the run was made, e.g. '8 cores, clean clone'")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()

    if not re.fullmatch(r"[0-9a-f]{7,40}", arguments.commit):
        parser.error(f"--commit takes a commit hash, got {arguments.commit!r}")
    config = arguments.config if arguments.config.is_absolute() else ROOT / arguments.config
    shown = config.relative_to(ROOT) if config.is_relative_to(ROOT) else config
    description = f"`signoff run {shown}` at commit {arguments.commit}"
    if arguments.label:
        description += f" ({arguments.label})"
    title = f"signoff run {shown} at {arguments.commit}" + (f", {arguments.label}" if arguments.label else "")

    # Nothing is written until every figure has been found.
    try:
        text = markers(arguments.datasheet)
        run = Run(arguments.report, config)
        block = characteristics(run, description)
        plots = {"error_after_trim.png": error_plot(run, title), "code_noise.png": noise_plot(run, title),
                 "supply_change.png": supply_plot(run, title)}
    except ReportError as error:
        raise SystemExit(f"datasheet: {error}")

    for name, figure in plots.items():
        figure.savefig(arguments.plots / name)
        plt.close(figure)
    arguments.datasheet.write_text(re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: block, text,
                                          flags=re.S))


if __name__ == "__main__":
    main()
