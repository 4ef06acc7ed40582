#!/usr/bin/env python3

import argparse
import contextlib
import io
import json
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db  # binds the edge pairs that klayout.rdb hands back
import klayout.rdb as rdb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hewfet import build as library
from hewfet import cells, gds, lef
from hewfet.cells.hewfet_tap_1 import place_ties
from hewfet.checks.spacing import check_in_row
from hewfet.floorplan import HEIGHT, INSET_FREE, INSET_RULES, RESERVED_TRACKS, SITE_WIDTH, frame
from hewfet.geometry import Cell, Rect, um
from hewfet.pcells.tap import CUT, tap
from hewfet.rules import Rule, load, relaxed

BUILD = ROOT / "build" / "study" / "one_site_tap"
GENERATOR = "benches/study/one_site_tap.py"
TAP = "hewfet_tap_1"
KIT_CHECKS = ("drc", "abutment")
TIMEOUT = 1800                 # seconds, against a hung signoff only
WIRE_HALF = 70                 # router's met1 wire on a reserved track


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    width: int                 # tap diffusion across the site, nm
    pcell: bool                # drawn by the tap PCell, else a tap no wider than the cut
    about: str


VARIANTS = (
    Variant("hewfet_tap1s_inset", SITE_WIDTH - relaxed("difftap.3"), False,
            "tap as wide as the edge inset allows"),
    Variant("hewfet_tap1s_cut", CUT, False, "tap as wide as the cut, as in the kit's tapvpwrvgnd_1"),
    Variant("hewfet_tap1s_pcell", CUT + 2 * relaxed("licon.5a"), True, "narrowest tap the PCell draws"),
)


@dataclass(frozen=True)
class Finding:
    slice: str
    check: str
    rule: str
    count: int
    measured_um: float | None
    required_um: float


# CANDIDATES
def cut_column(name: str, width: int) -> Cell:
    """Two licons stacked along y on a tap that may be narrower than the PCell allows."""
    ends = relaxed("licon.7")
    space = relaxed("licon.2")
    strap_end = relaxed("li.5")
    column = 2 * CUT + space
    left = (width - CUT) // 2

    cell = Cell(name)
    cell.rect("tap", 0, 0, width, column + 2 * ends)
    for k in range(2):
        y = ends + k * (CUT + space)
        cell.rect("licon1", left, y, left + CUT, y + CUT)
    cell.terminal("li1", cell.rect("li1", left, ends - strap_end, left + CUT, ends + column + strap_end))
    return cell


def one_site(variant: Variant) -> Cell:
    """hewfet_tap_1 on one site, with the tap of the variant."""
    cell = Cell(variant.name)
    frame(cell, 1, implants="none")
    if variant.pcell:
        substrate = tap("ptap", "p", variant.width, implants=False)
        well = tap("ntap", "n", variant.width, implants=False)
    else:
        substrate = cut_column("ptap", variant.width)
        well = cut_column("ntap", variant.width)
    place_ties(cell, substrate, well, variant.width)
    return cell


# OWN MEASURES
def shapes_on(cell: Cell, layer: str) -> list[Rect]:
    found = [shape for shape in cell.shapes if shape.layer == layer]
    if any(not isinstance(shape, Rect) for shape in found):
        raise StudyError(f"{cell.name}: {layer} holds a shape that is not a rectangle")
    return found


def outline(cell: Cell) -> dict:
    """Tap width, its distance to the side edges, licons per tap and mcons per rail."""
    width = cell.boundary.x1
    taps = shapes_on(cell, "tap")
    cuts = shapes_on(cell, "licon1")
    mcons = shapes_on(cell, "mcon")
    if len(taps) != 2:
        raise StudyError(f"{cell.name}: {len(taps)} tap shapes, not 2")
    per_rail = [sum(1 for mcon in mcons if mcon.y0 + mcon.y1 == 2 * y) for y in (0, HEIGHT)]
    return {
        "sites": width // SITE_WIDTH,
        "tap": min(shape.width for shape in taps),
        "to_edge": min(min(shape.x0, width - shape.x1) for shape in taps),
        "licons": min(sum(1 for cut in cuts if cut.overlaps(shape)) for shape in taps),
        "mcons": min(per_rail),
    }


def grouped(slice_name: str, check: str, violations, required: dict[str, float]) -> list[Finding]:
    rules: dict[str, list] = {}
    for violation in violations:
        rules.setdefault(violation.rule, []).append(violation.measured_um)
    found = []
    for rule, values in rules.items():
        known = [value for value in values if value is not None]
        found.append(Finding(slice_name, check, rule, len(values), min(known) if known else None, required[rule]))
    return found


def relaxed_in_row(cell: Cell) -> list[Finding]:
    violations = check_in_row(cell)
    return grouped(cell.name, "relaxed, in a row", violations, {v.rule: v.relaxed_um for v in violations})


def inset(cell: Cell) -> list[Finding]:
    """Every shape but rails, wells and implants at least half its layer's relaxed spacing
    from the left and right edges. The candidates keep the heights of hewfet_tap_1, so the
    top and bottom edges are not measured here."""
    width = cell.boundary.x1
    least: dict[str, int] = {}
    for shape in cell.shapes:
        if shape.layer in INSET_FREE:
            continue
        if shape.layer not in INSET_RULES:
            raise StudyError(f"{cell.name}: {shape.describe()} is on a layer with no inset rule")
        if shape.layer == "li1" and (shape.x0, shape.x1) == (0, width) and shape.y0 + shape.y1 in (0, 2 * HEIGHT):
            continue                                # li1 rail
        gap = min(shape.x0, width - shape.x1)
        least[shape.layer] = min(gap, least.get(shape.layer, gap))
    found = []
    for layer, gap in sorted(least.items()):
        half = relaxed(INSET_RULES[layer]) / 2
        if gap < half:
            found.append(Finding(cell.name, "edge inset", f"{INSET_RULES[layer]} / 2 ({layer})", 1,
                                 gap / 1000, half / 1000))
    return found


# Magic's names for rules that KLayout also measures, and Magic's rules that only we measure
SAME_AS_KLAYOUT = {"diff/tap.3": "difftap.3"}
OWN_MEASURES = {
    "licon.1": Rule("licon.1", "sky130A.tech", "tap contact width", "width", "tapcon", "", 0.17, 0.17),
}


def own_measure(cell: Cell, rule_name: str) -> float:
    rule = OWN_MEASURES[rule_name]
    values = [v.measured_um for v in check_in_row(cell, {rule_name: rule}) if v.measured_um is not None]
    if not values:
        raise StudyError(f"{cell.name}: Magic flags {rule_name}, but our measure at {rule.kit_um} um finds nothing")
    return min(values)


# KIT'S RULES THROUGH SIGNOFF
def write_views(cell: Cell, folder: Path) -> dict[str, Path]:
    """GDS, LEF, CDL and Verilog of a candidate, its ports and model copied from hewfet_tap_1."""
    views = {kind: folder / f"{cell.name}.{kind}" for kind in ("gds", "lef", "cdl", "v")}
    for kind in ("cdl", "v"):
        text = (ROOT / "cells" / f"{TAP}.{kind}").read_text()
        views[kind].parent.mkdir(parents=True, exist_ok=True)
        views[kind].write_text(text.replace(TAP, cell.name))
    order = library.ports(views["cdl"], cell.name)
    lef.write(cell, views["lef"], GENERATOR, order, cells.lef_class(TAP))
    gds.write([cell], views["gds"])
    return views


def configuration(cell: Cell, views: dict[str, Path], built: Path) -> Path:
    def relative(path: Path) -> str:
        return path.relative_to(ROOT).as_posix()

    names = ", ".join(f'"{name}"' for name in cells.NAMES)
    text = "\n".join([
        'include = "signoff/hewfet.limits.toml"',
        "",
        "[library]",
        f"cells = [{names}]",
        f'layout = "{relative(built)}/gds/{{cell}}.gds"',
        'schematic = "cells/{cell}.cdl"',
        f'lef = ["{relative(built)}/lef/{{cell}}.lef"]',
        f'verilog = "{relative(built)}/verilog/{{cell}}.v"',
        f'tap = "{TAP}"',
        "",
        "[[cell]]",
        f'name = "{cell.name}"',
        f'layout = "{relative(views["gds"])}"',
        f'schematic = "{relative(views["cdl"])}"',
        f'lef = ["{relative(views["lef"])}"]',
        f'verilog = "{relative(views["v"])}"',
        "",
    ])
    path = views["gds"].parent / f"{cell.name}.toml"
    path.write_text(text)
    return path


def signoff_folder(config: Path) -> Path:
    return ROOT / "build" / "signoff" / config.stem


def run_signoff(config: Path) -> dict:
    report = signoff_folder(config) / "report.json"
    report.unlink(missing_ok=True)
    log = config.with_suffix(".log")
    command = ["signoff", "run", config.relative_to(ROOT).as_posix(), "--only", "drawn"]
    try:
        with log.open("w") as out:
            result = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except FileNotFoundError:
        raise StudyError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"signoff ran past {TIMEOUT} s on {config.name}; see {log}") from None
    # Exit 1 is expected: the study's configuration has no routed block.
    if result.returncode not in (0, 1):
        raise StudyError(f"signoff exited {result.returncode} on {config.name}; see {log}")
    try:
        return json.loads(report.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"cannot read {report}: {error}") from None


def klayout_distances(path: Path) -> dict[str, float]:
    """Least edge-pair distance of each rule in a KLayout report, um."""
    if not path.is_file():
        raise StudyError(f"no KLayout report {path}")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    least: dict[str, float] = {}
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name().strip("'")
        for value in item.each_value():
            if value.is_edge_pair():
                distance = round(value.edge_pair().distance(), 4)
                least[rule] = min(distance, least.get(rule, distance))
    return least


def measured(cell: Cell, tool: str, rule: str, distances: dict[str, float]) -> float:
    if tool == "KLayout":
        name = rule
    elif rule in OWN_MEASURES:
        return own_measure(cell, rule)
    else:
        name = SAME_AS_KLAYOUT.get(rule, "")
    if name not in distances:
        raise StudyError(f"{cell.name}: {tool} flags {rule}, for which this study has no measured value")
    return distances[name]


FLAGGED = re.compile(r"^(KLayout|Magic): (\d+) of '(.*?)'")
LEAST = re.compile(r"(\d+(?:\.\d+)?) ?um")
EXTRA_CHECKS = ("lvs", "lef")


def kit_findings(report: dict, folder: Path, cell: Cell,
                 others: tuple[str, ...] = ()) -> tuple[list[Finding], dict[str, str]]:
    """Rules that the kit's tools flag on a cell, and the status of each check for it.

    An abutment failure that names one of others is left to that cell.
    """
    checks = report.get("checks")
    if not isinstance(checks, dict):
        raise StudyError("signoff's report has no checks")
    merged: dict[tuple[str, str], Finding] = {}
    status = {}
    for check in KIT_CHECKS + EXTRA_CHECKS:
        result = checks.get(check)
        if not isinstance(result, dict) or not isinstance(result.get("items"), list):
            raise StudyError(f"signoff's report has no items for {check}")
        mine = []
        for item in result["items"]:
            name, state, text = item.get("name", ""), item.get("status"), item.get("text", "")
            if state not in ("pass", "fail"):
                raise StudyError(f"{check} item {name} did not run: {state} {text}")
            if check == "abutment" or name.split("/")[0] == cell.name:
                mine.append(item)
        if not mine:
            raise StudyError(f"signoff's {check} has no item for {cell.name}")
        failed = [item for item in mine if item["status"] == "fail"]
        if check == "abutment":
            # Abutment rows hold every cell, so a failure belongs to the cell it names
            failed = [item for item in failed
                      if cell.name in item["text"] and not any(other in item["text"] for other in others)]
        status[check] = "fail" if failed else "pass"
        if check in EXTRA_CHECKS or not failed:
            continue
        distances = klayout_distances(folder / check / "main.lyrdb")
        for item in failed:
            flagged = FLAGGED.match(item["text"])
            least = LEAST.findall(flagged.group(3)) if flagged else []
            if not least or "/" not in item["name"]:
                raise StudyError(f"cannot read signoff's {check} item {item['name']}: {item['text']}")
            tool, count, _ = flagged.groups()
            rule = item["name"].split("/", 1)[1]
            key = (f"kit {check}, {tool}", rule)
            if key in merged:
                # Magic names the n and p tap contacts apart under one rule
                merged[key] = replace(merged[key], count=merged[key].count + int(count))
                continue
            merged[key] = Finding(cell.name, key[0], rule, int(count),
                                  measured(cell, tool, rule, distances), float(least[-1]))
    return list(merged.values()), status


# HAND BUDGET
def budget() -> list[tuple[str, int, str, int]]:
    """Widths that decide the question, each against its limit, nm."""
    kit_spacing = round(load()["difftap.3"].kit_um * 1000)
    inside = SITE_WIDTH - relaxed("difftap.3")
    band = RESERVED_TRACKS[0] - WIRE_HALF - relaxed("m1.2")
    return [
        ("Tap width inside the edge inset (site less relaxed difftap.3)", inside, ">=", relaxed("difftap.1")),
        ("Tap width inside the edge inset, against the licon (licon.1)", inside, ">=", CUT),
        ("Tap of the PCell (licon and relaxed licon.5a on both sides)", CUT + 2 * relaxed("licon.5a"),
         "<=", inside),
        ("Widest tap 0.27 um from its own copy (site less kit difftap.3)", SITE_WIDTH - kit_spacing, ">=", CUT),
        ("Rail mcon pitch along the rail (ct.1 and ct.2)", CUT + relaxed("ct.2"), "<=", SITE_WIDTH // 2),
        ("Met1 top over a second rail mcon inside the cell (ct.2, m1.4)",
         CUT // 2 + relaxed("ct.2") + CUT + relaxed("m1.4"), "<=", band),
    ] + [
        # The implants stop at the cell edge, so at an open row end this is the tap's implant enclosure
        (f"{variant.name} tap to an open row end (n/psdm.5b)", (SITE_WIDTH - variant.width) // 2, ">=",
         relaxed("n/psdm.5b"))
        for variant in VARIANTS
    ]


# REPORT
def number(value: float | None) -> str:
    return "-" if value is None else f"{value:.3f}"


def table(header: list[str], rows: list[list[str]]) -> str:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def verdict(findings: list[Finding], name: str, check: str) -> str:
    return "fail" if any(f.slice == name and f.check.startswith(check) for f in findings) else "pass"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="one_site_tap.py",
                                     description="One-site tap candidates against our relaxed rules and the kit's")
    parser.parse_args(argv)

    built = BUILD / "library"
    with contextlib.redirect_stdout(io.StringIO()):
        failed = library.main(["--out", str(built), "--root", str(ROOT)])
    if failed:
        raise StudyError("the library does not build")

    present = cells.build(TAP)
    candidates = [(variant, one_site(variant)) for variant in VARIANTS]
    findings = relaxed_in_row(present) + inset(present)
    status = {}
    for variant, cell in candidates:
        findings += relaxed_in_row(cell) + inset(cell)
        views = write_views(cell, BUILD / variant.name)
        config = configuration(cell, views, built)
        report = run_signoff(config)
        kit, status[cell.name] = kit_findings(report, signoff_folder(config), cell)
        findings += kit
        # The present tap rides along in every run as the reference
        _, reference = kit_findings(report, signoff_folder(config), present, (cell.name,))
        if set(reference.values()) != {"pass"}:
            raise StudyError(f"the kit's tools flag {TAP} in the run with {cell.name}: {reference}")
        status[TAP] = reference

    rows = []
    now = outline(present)
    for cell, about in [(present, "present tap, two sites")] + [(cell, v.about) for v, cell in candidates]:
        shape = outline(cell)
        kept = shape["licons"] >= now["licons"] and shape["mcons"] >= now["mcons"]
        rows.append([cell.name, about, str(shape["sites"]), um(shape["tap"]), um(shape["to_edge"]),
                     str(shape["licons"]), str(shape["mcons"]), "yes" if kept else "no",
                     verdict(findings, cell.name, "relaxed"), verdict(findings, cell.name, "edge inset"),
                     status[cell.name]["drc"], status[cell.name]["abutment"],
                     "pass" if status[cell.name]["lvs"] == status[cell.name]["lef"] == "pass" else "fail"])
    print(table(["Slice", "Candidate", "Sites", "Tap width (um)", "Tap to edge (um)", "Licons per tap",
                 "Mcons per rail", "Contacts as now", "Relaxed, in a row", "Edge inset", "Kit drc", "Abutment",
                 "LVS, LEF"], rows))
    print()
    print(table(["Slice", "Check", "Rule", "Count", "Measured (um)", "Required (um)"],
                [[f.slice, f.check, f.rule, str(f.count), number(f.measured_um), number(f.required_um)]
                 for f in findings]))
    print()
    print(table(["Quantity", "Value (um)", "Must be", "Limit (um)", "Met"],
                [[what, um(value), relation, um(limit),
                  "yes" if (value >= limit if relation == ">=" else value <= limit) else "no"]
                 for what, value, relation, limit in budget()]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        sys.exit(f"one_site_tap: {error}")
