import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBS = ("t8", "t7")
CORNERS = ("tt", "ss")
COMMAND = "make block-reports"
PICTURE_WIDTH = 800


class ReportError(Exception):
    pass


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such log")
    return path.read_text(errors="replace")


def number(path, text, key):
    found = re.findall(rf"^{key}\s+(\S+)\s*$", text, re.M)
    if not found:
        raise ReportError(f"{path}: no '{key}' line")
    try:
        return float(found[-1])
    except ValueError:
        raise ReportError(f"{path}: '{key}' is not a number ({found[-1]})") from None


def word(path, text, key):
    found = re.findall(rf"^{key}\s+(\S+)\s*$", text, re.M)
    if not found:
        raise ReportError(f"{path}: no '{key}' line")
    return found[-1]


def worst(slacks):
    if not slacks:
        raise ReportError("no slack to pick from")
    return min(slacks)


def paths(path, text):
    # one report_checks path runs from its Startpoint line to its slack line
    found = []
    for match in re.finditer(r"^Startpoint:.*?^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)\s*$", text, re.M | re.S):
        body = match.group(0)
        kind = re.search(r"^Path Type:\s+(max|min)\s*$", body, re.M)
        if kind is None:
            raise ReportError(f"{path}: a path has no 'Path Type' line")
        found.append({"type": kind.group(1), "slack": float(match.group(1)), "text": body.rstrip()})
    return found


def parse_sta(path):
    text = read_log(path)
    result = {
        "period": number(path, text, "sta: period"),
        "io_delay": number(path, text, "sta: io_delay"),
        "parasitics": word(path, text, "sta: parasitics"),
        "pvt": word(path, text, r"sta: lib \S+ corner \S+ pvt"),
        "driver": word(path, text, "sta: driving_cell"),
        "load": number(path, text, "sta: output_load_pf"),
    }
    checked = paths(path, text)
    for kind, check in (("max", "setup"), ("min", "hold")):
        group = [item for item in checked if item["type"] == kind]
        if not group:
            raise ReportError(f"{path}: no '-path_delay {kind}' path")
        summary = number(path, text, f"sta: {check}_slack")
        result[f"{check}_slack"] = worst([summary] + [item["slack"] for item in group])
        result[f"{check}_path"] = min(group, key=lambda item: item["slack"])["text"]
    return result


def parse_figures(path):
    text = read_log(path)
    keys = ("core_width_um", "core_height_um", "core_area_um2", "die_area_um2", "logic_cells",
            "logic_area_um2", "tap_area_um2", "rows")
    return {key: number(path, text, f"figures: {key}") for key in keys}


def parse_flow(path):
    text = read_log(path)
    length = re.findall(r"^Total wire length = ([\d.]+) um\.?\s*$", text, re.M)
    vias = re.findall(r"^Total number of vias = (\d+)\.?\s*$", text, re.M)
    if not length or not vias:
        raise ReportError(f"{path}: no detailed-route wire length or via count")
    return {"wire_length_um": float(length[-1]), "vias": int(vias[-1])}


def area_ratio(t7, t8):
    if t8 <= 0:
        raise ReportError(f"t8 core area is {t8}")
    return t7 / t8


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise ReportError(f"git rev-parse failed: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True)
    commit = head.stdout.strip()
    return f"{commit} with uncommitted changes" if status.stdout.strip() else commit


def picture(gds, png):
    png.parent.mkdir(parents=True, exist_ok=True)
    if png.exists():
        png.unlink()
    run = subprocess.run(
        ["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"png={png}", "-r", str(ROOT / "block" / "picture.py")],
        capture_output=True, text=True)
    if run.returncode != 0 or not png.is_file():
        raise ReportError(f"klayout could not draw {gds}: {run.stderr.strip() or run.stdout.strip()}")


def slack_cell(value):
    return f"{value:.3f}" if value >= 0 else f"{value:.3f} (violated)"


def status(setup, hold):
    return "met" if min(setup, hold) >= 0 else "pending"


def document(lib, block, ratio, commit, png):
    figures, flow, sta = block["figures"], block["flow"], block["sta"]
    row_height = figures["core_height_um"] / figures["rows"]
    share = sta["tt"]["io_delay"] / sta["tt"]["period"]
    parasitics = {sta[corner]["parasitics"] for corner in CORNERS}
    if parasitics == {"global_routing"}:
        source = "the global route stored in the database (`estimate_parasitics -global_routing`)"
    else:
        source = "the placement (`estimate_parasitics -placement`), because no global route was stored"
    utilisation = figures["logic_area_um2"] / figures["core_area_um2"]
    lines = [
        f"# Routed slice in targe_{lib}",
        "",
        f"Generated by `{COMMAND}` (`block/report.py`) from the outputs of `make blocks`; run it again "
        "to remake this file.",
        "",
        f"The block is the 4-bit dual-rail slice of `block/slice.py`, which computes x = a ^ b ^ sub and its "
        f"complement x_n from inv_1 and cpl_xor2_1 cells. It is placed and routed by OpenROAD "
        f"(`block/flow.tcl`) on {figures['rows']:.0f} rows of {row_height:.2f} um, and the gaps "
        "are filled with tap cells.",
        "",
        "## Run",
        "",
        "| item | value |",
        "| --- | --- |",
        f"| commit | {commit} |",
        "| place and route | `make blocks` |",
        f"| timing | `LIB={lib} CORNER=tt\\|ss OUT=build/block/{lib} openroad -exit -no_init block/sta.tcl` |",
        f"| figures | `OUT=build/block/{lib} openroad -exit -no_init block/figures.tcl` |",
        f"| report | `{COMMAND}` |",
        "",
        "## Block",
        "",
        "Utilisation is the area of the logic cells over the core area. The taps placed as well ties and "
        "as fill are left out.",
        "",
        "| figure | value |",
        "| --- | --- |",
        f"| core | {figures['core_width_um']:.2f} um x {figures['core_height_um']:.2f} um |",
        f"| core area | {figures['core_area_um2']:.2f} um^2 |",
        f"| die area | {figures['die_area_um2']:.2f} um^2 |",
        f"| logic cells | {figures['logic_cells']:.0f} |",
        f"| logic cell area | {figures['logic_area_um2']:.2f} um^2 |",
        f"| tap area | {figures['tap_area_um2']:.2f} um^2 |",
        f"| utilisation | {100 * utilisation:.1f} % |",
        f"| wire length | {flow['wire_length_um']:.0f} um |",
        f"| vias | {flow['vias']} |",
        f"| t7 core area over t8 core area | {ratio:.3f} |",
        "",
        "## Timing",
        "",
        "The slice has no flip-flops, so every timed path runs from an input port to an output port "
        f"through a virtual clock (vclk). Every input and output port has an external delay of "
        f"{100 * share:.0f} % of the period, every input is driven by {sta['tt']['driver']} and every "
        f"output drives {sta['tt']['load']:g} pF. The wire parasitics are estimated, not extracted. "
        f"They come from {source}, with the sky130hd platform's resistance and capacitance per unit length.",
        "",
        "| corner | Liberty | period (ns) | worst setup slack (ns) | worst hold slack (ns) | status |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for corner in CORNERS:
        item = sta[corner]
        lines.append(
            f"| {corner} | targe_{lib}__{item['pvt']} | {item['period']:.1f} | {slack_cell(item['setup_slack'])} "
            f"| {slack_cell(item['hold_slack'])} | {status(item['setup_slack'], item['hold_slack'])} |")
    lines += [
        "",
        "A negative slack is a violation, and its row stays pending until the block meets the period.",
        "",
    ]
    for corner in CORNERS:
        lines += [
            f"### Worst setup path at {corner}",
            "",
            "```",
            sta[corner]["setup_path"],
            "```",
            "",
        ]
    lines += [
        "## Layout",
        "",
        f"![routed slice in targe_{lib}]({png.name})",
        "",
    ]
    return "\n".join(lines)


def collect(build, lib):
    out = build / lib
    return {
        "figures": parse_figures(out / "figures.log"),
        "flow": parse_flow(out / "flow.log"),
        "sta": {corner: parse_sta(out / f"sta_{corner}.log") for corner in CORNERS},
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="report.py")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "block")
    parser.add_argument("--reports", type=Path, default=ROOT / "reports")
    args = parser.parse_args(argv)

    try:
        blocks = {lib: collect(args.build, lib) for lib in LIBS}
        ratio = area_ratio(blocks["t7"]["figures"]["core_area_um2"], blocks["t8"]["figures"]["core_area_um2"])
        commit = revision()
        for lib in LIBS:
            png = args.reports / f"block_{lib}.png"
            picture(args.build / lib / "6_final.gds", png)
            markdown = args.reports / f"block_{lib}.md"
            markdown.write_text(document(lib, blocks[lib], ratio, commit, png))
            print(f"report: wrote {markdown} and {png}")
    except ReportError as error:
        sys.exit(f"report: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
