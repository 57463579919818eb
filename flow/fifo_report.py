#!/usr/bin/env python3
"""FIFO report from the flows of its variants and their sign-off runs.

    fifo_report.py --run RUN --out OUT --liberty LIB [--liberty LIB ...]
                   --variant NAME REPORT_JSON FINAL_NETLIST FLOW_LOG GRT_LOG [--variant ...]

The variants regular and livote must be given: the comparison is normalised to the regular one, and the
livote one is described cell by cell.
"""
import json
import re
import sys
from collections import Counter

import netlist
import tmr_check

CORNERS = ["slow_1p08V_125C", "typ_1p20V_25C", "fast_1p32V_m40C"]
ORDER = ["regular", "kit_tmr", "livote"]
# Double Cell Upsets Mitigation Through Triple Modular Redundancy, section 3.2: the FIFO's total area against
# its regular version, and the sequential area of both hardened versions
PAPER_AREA = {"kit_tmr": 2.4, "livote": 3.2}
PAPER_SEQUENTIAL = 3.0
# Cells that hold three replicas and their voter
REDUNDANT_CELLS = {"livote_tmrdfr_x1"}


def fail(message):
    print(f"fifo_report: error: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    try:
        return netlist.read(path)
    except netlist.NetlistError as error:
        fail(str(error))


def congestion(grt_log):
    """Resource, demand and overflow of each routing layer from the global router's final report."""
    text = read(grt_log)
    start = text.rfind("Final congestion report:")
    if start < 0:
        fail(f"{grt_log}: no final congestion report")
    rows = []
    for line in text[start:].splitlines()[3:]:
        if line.startswith("---"):
            break
        match = re.match(r"^(\w+)\s+(\d+)\s+(\d+)\s+([\d.]+)%\s+(\d+) /\s+(\d+) /\s+(\d+)$", line.strip())
        if not match:
            fail(f"{grt_log}: unparsed congestion line '{line.strip()}'")
        rows.append(match.groups())
    if not rows:
        fail(f"{grt_log}: the congestion report has no layer")
    return rows


def corner_slack(figures, kind, corner, where):
    """The worst slack of one kind at one corner over every mode."""
    pattern = re.compile(rf"^{kind}_slack_(\w+)_{corner}_ns$")
    values = [value for name, value in figures.items() if pattern.match(name)]
    if not values:
        fail(f"{where} has no {kind} slack at {corner}")
    return min(values)


class Variant:
    def __init__(self, name, report_path, netlist_path, flow_log, grt_log, cells):
        self.name = name
        try:
            report = json.loads(read(report_path))
        except json.JSONDecodeError as error:
            fail(f"{report_path}: {error}")
        self.figures = report.get("figures") if isinstance(report, dict) else None
        if not isinstance(self.figures, dict):
            fail(f"{report_path}: no figures")
        self.verdict = report.get("verdict")
        if not isinstance(self.verdict, str):
            fail(f"{report_path}: no verdict")
        self.report_path = report_path
        # Time of the flow, from the line the flow Makefile prints
        timing = re.search(rf"^flow: fifo_{name}: ([\d.]+) s wall, ([\d.]+) s user, ([\d.]+) s system$", read(flow_log), re.M)
        if not timing:
            fail(f"{flow_log}: no 'flow: fifo_{name}:' timing line")
        self.wall = float(timing.group(1))
        self.cpu = float(timing.group(2)) + float(timing.group(3))

        try:
            found = netlist.instances(netlist_path)
        except netlist.NetlistError as error:
            fail(str(error))
        self.counts = Counter(cell for cell, _, _ in found)
        unknown = sorted(cell for cell in self.counts if cell not in cells)
        if unknown:
            fail(f"{netlist_path}: cell {unknown[0]} is in no Liberty file given")

        # Registers as groups of replicas, and the voters of the groups of three
        try:
            design = tmr_check.Design(netlist_path, cells, found)
            replica_groups = tmr_check.groups(design)
            cones, problems = tmr_check.check_voting(design, replica_groups)
        except netlist.NetlistError as error:
            fail(str(error))
        if problems:
            fail(f"{netlist_path}: {problems[0]}")
        self.flip_flops = sum(count for cell, count in self.counts.items() if cells[cell].flip_flop)
        self.flip_flop_area = sum(count * cells[cell].area for cell, count in self.counts.items() if cells[cell].flip_flop)
        self.registers = len(replica_groups)
        self.tripled = sum(1 for names in replica_groups.values() if len(names) == 3) + sum(
            count for cell, count in self.counts.items() if cell in REDUNDANT_CELLS)
        self.voter_area = sum(cells[design.instances[index][0]].area for cone in cones for index in cone)
        self.congestion = congestion(grt_log)

    def figure(self, name):
        if name not in self.figures:
            fail(f"{self.report_path} has no figure {name}")
        value = self.figures[name]
        if not isinstance(value, (int, float)):
            fail(f"{self.report_path}: figure {name} is not a number")
        return value

    def slack(self, kind, corner):
        return corner_slack(self.figures, kind, corner, self.report_path)


def parse(arguments):
    run, out, libraries, variants = None, None, [], []
    index = 0
    while index < len(arguments):
        option = arguments[index]
        if option in ("--run", "--out", "--liberty") and index + 1 < len(arguments):
            value = arguments[index + 1]
            if option == "--run":
                run = value
            elif option == "--out":
                out = value
            else:
                libraries.append(value)
            index += 2
        elif option == "--variant" and index + 5 < len(arguments):
            variants.append(arguments[index + 1:index + 6])
            index += 6
        else:
            fail(f"unknown or incomplete option {option}; see the usage in {__file__}")
    if not run or not out or not libraries or not variants:
        fail(f"--run, --out, --liberty and --variant are needed; see the usage in {__file__}")
    return run, out, libraries, variants


def main(arguments):
    run, out_path, libraries, given = parse(arguments)
    cells = {}
    for library in libraries:
        try:
            cells.update(netlist.liberty_cells(library))
        except netlist.NetlistError as error:
            fail(str(error))
    variants = {}
    for name, *paths in given:
        if name not in ORDER:
            fail(f"unknown variant {name}, which is none of {', '.join(ORDER)}")
        if name in variants:
            fail(f"variant {name} is given twice")
        variants[name] = Variant(name, *paths, cells)
    for name in ("regular", "livote"):
        if name not in variants:
            fail(f"variant {name} is not given")
    names = [name for name in ORDER if name in variants]
    regular, livote = variants["regular"], variants["livote"]

    lines = [
        "# FIFO variants",
        "",
        "The same RTL in three variants, each synthesised by flow/fifo/synth.tcl with its register map, placed and routed by OpenROAD-flow-scripts on ihp-sg13g2 with `make fifo`, and judged by signoff:",
        "",
        "- regular: every register on sg13g2_dfrbp_1 (flow/fifo/regular.map), judged by `signoff run signoff/fifo_regular.toml --only gatesim,timing,layout`;",
        "- kit_tmr: every register as three sg13g2_dfrbp_1 voted by sg13g2_and2_1, sg13g2_a221oi_1 and sg13g2_inv_1, placed after synthesis and kept (flow/fifo/kit_tmr.map), judged like regular;",
        "- livote: pointers and flags on livote_tmrdfr_x1, the data array on livote_dfr_x1 and the synchronisers on three livote_dfr_x1 chains with livote_maj3_x1 and livote_maj3n_x1 (flow/fifo/livote.map), signed off whole by `signoff run signoff/fifo_livote.toml`.",
        "",
        "Both hardened variants vote each synchroniser after its last stage. Each die is a multiple of 3.36 um chosen for a utilisation near 56%, so core area follows cell area.",
        "",
        "## Comparison",
        "",
        f"Made by {run}. Cells are the placed cells without fill. Flip-flop area sums the cells of the final netlist that have an ff group in Liberty, so it holds the voter inside each livote_tmrdfr_x1. A register is a group of replicas as flow/tmr_check.py finds them in the final netlist, and it is held in three replicas when its group has three with a voter, or when it is a livote_tmrdfr_x1. Voter area sums the gates that vote each group of three. Power is sign-off's on the testbench's workload at the typical corner.",
        "",
        "The variants do not protect the same registers. kit_tmr triples every register, and livote keeps the 128 registers of the data array on single livote_dfr_x1, so compare its areas and power with kit_tmr's only together with the row of registers held in three replicas.",
        "",
        "| figure | " + " | ".join(names) + " |",
        "|---|" + "---|" * len(names),
    ]

    def row(label, values):
        lines.append(f"| {label} | " + " | ".join(values) + " |")

    row("sign-off verdict", [variants[name].verdict for name in names])
    row("cells", [f"{variants[name].figure('placed_cells'):.0f}" for name in names])
    row("flip-flops", [f"{variants[name].flip_flops}" for name in names])
    row("registers", [f"{variants[name].registers}" for name in names])
    row("registers held in three replicas", [f"{variants[name].tripled}" for name in names])
    row("cell area", [f"{variants[name].figure('cell_area_um2'):.0f} um2" for name in names])
    row("flip-flop area", [f"{variants[name].flip_flop_area:.0f} um2" for name in names])
    row("voter area outside the cells", [f"{variants[name].voter_area:.0f} um2" for name in names])
    row("register area, flip-flops and voters", [f"{variants[name].flip_flop_area + variants[name].voter_area:.0f} um2" for name in names])
    row("core area", [f"{variants[name].figure('core_area_um2'):.0f} um2" for name in names])
    row("utilisation", [f"{variants[name].figure('utilisation_pct'):.1f}%" for name in names])
    for corner in CORNERS:
        row(f"worst setup slack, {corner}", [f"{variants[name].slack('setup', corner):.3f} ns" for name in names])
    for corner in CORNERS:
        row(f"worst hold slack, {corner}", [f"{variants[name].slack('hold', corner):.3f} ns" for name in names])
    row("workload", [f"{variants[name].figure('workload_ns'):.0f} ns" for name in names])
    row("power on the workload", [f"{variants[name].figure('power_mw'):.3f} mW" for name in names])
    row("clock power", [f"{variants[name].figure('clock_power_mw'):.3f} mW" for name in names])
    row("wire length", [f"{variants[name].figure('wire_length_um'):.0f} um" for name in names])
    row("flow time, the three side by side on 8 cores", [f"{variants[name].wall:.0f} s, {variants[name].cpu / 60:.1f} core-min" for name in names])

    def ratio(value, base):
        if base <= 0:
            fail("the regular variant has no area or power to compare with")
        return f"{value / base:.2f}"

    lines += [
        "",
        "Against the regular variant, with the FIFO study of Double Cell Upsets Mitigation Through Triple Modular Redundancy (section 3.2) beside it for comparison only: its TMR version took 2.4 times and its proposed structure 3.2 times the regular total area, both with 3 times the sequential area, on a FIFO of 1090 flip-flops from a commercial standard cell library.",
        "",
        "| ratio to regular | " + " | ".join(names) + " | paper, TMR | paper, proposed |",
        "|---|" + "---|" * (len(names) + 2),
    ]
    lines.append("| cell area | " + " | ".join(ratio(variants[name].figure("cell_area_um2"), regular.figure("cell_area_um2")) for name in names)
                 + f" | {PAPER_AREA['kit_tmr']:.1f} | {PAPER_AREA['livote']:.1f} |")
    lines.append("| flip-flop area | " + " | ".join(ratio(variants[name].flip_flop_area, regular.flip_flop_area) for name in names)
                 + f" | {PAPER_SEQUENTIAL:.1f} | {PAPER_SEQUENTIAL:.1f} |")
    lines.append("| register area | " + " | ".join(
        ratio(variants[name].flip_flop_area + variants[name].voter_area, regular.flip_flop_area + regular.voter_area) for name in names)
                 + " | | |")
    lines.append("| power on the workload | " + " | ".join(ratio(variants[name].figure("power_mw"), regular.figure("power_mw")) for name in names)
                 + " | | |")

    lines += [
        "",
        "## The livote variant",
        "",
        f"The flow took {livote.wall:.0f} s of wall time and {livote.cpu / 60:.1f} core-minutes of CPU, and sign-off's verdict was {livote.verdict}.",
        "",
        "| cell | instances |",
        "|---|---|",
    ]
    for cell, count in sorted(livote.counts.items(), key=lambda item: (-item[1], item[0])):
        lines.append(f"| {cell} | {count} |")
    lines.append(f"| all | {sum(livote.counts.values())} |")
    lines += [
        "",
        "| figure | value |",
        "|---|---|",
        f"| router violations | {livote.figure('router_violations'):.0f} |",
        f"| wire length | {livote.figure('wire_length_um'):.0f} um |",
        "",
        "The global router's use of each layer, on tracks of 0.48 um in x and 0.42 um in y:",
        "",
        "| layer | resource | demand | use | overflow |",
        "|---|---|---|---|---|",
    ]
    for layer, resource, demand, use, _, _, overflow in livote.congestion:
        lines.append(f"| {layer} | {resource} | {demand} | {use}% | {overflow} |")
    lines += [
        "",
        "The global router's use of each layer in every variant, and its overflow:",
        "",
        "| layer | " + " | ".join(names) + " |",
        "|---|" + "---|" * len(names),
    ]
    layers = [layer for layer, *_ in livote.congestion]
    for name in names:
        if [layer for layer, *_ in variants[name].congestion] != layers:
            fail(f"the congestion report of {name} has other layers than that of livote")
    for index, layer in enumerate(layers):
        row(layer, [f"{variants[name].congestion[index][3]}%, {variants[name].congestion[index][6]}" for name in names])
    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"fifo_report: wrote {out_path}")


if __name__ == "__main__":
    main(sys.argv[1:])
