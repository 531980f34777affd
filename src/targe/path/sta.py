import re
import subprocess
from pathlib import Path

from . import PathError

MODULE = "path"


def verilog(path):
    ports = path.inputs + path.ends
    nets = {net for instance in path.instances for net in instance.pins.values()}
    wires = sorted(nets - set(ports))
    lines = [f"module {MODULE} ({', '.join(ports)});", f"  input {', '.join(path.inputs)};",
             f"  output {', '.join(path.ends)};"]
    if wires:
        lines.append(f"  wire {', '.join(wires)};")
    for instance in path.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {path.cell(instance)} {instance.name} ({pins});")
    return "\n".join(lines + ["endmodule"]) + "\n"


def script(path, liberty, netlist):
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist}", f"link_design {MODULE}",
             f"set_input_transition {path.slew_ns} [get_ports {path.start}]",
             f"set_load {path.load_pf} [get_ports {{{' '.join(path.ends)}}}]"]
    for k, case in enumerate(path.cases):
        lines += [f"set_case_analysis {level} [get_ports {port}]" for port, level in case.items()]
        for edge in ("rise", "fall"):
            for end in path.ends:
                lines += [f'puts "TARGE_CASE {k} {edge} {end}"',
                          f"report_checks -unconstrained -{edge}_from [get_ports {path.start}] "
                          f"-to [get_ports {end}] -format full -digits 5"]
    return "\n".join(lines + ['puts "TARGE_DONE"']) + "\n"


def parse(text, path):
    """{(case, start edge, end): (end's edge, arrival in ns)} from the reports of script(); a warning,
    an error, a missing or repeated case, or a report without its arrival or end is a PathError."""
    for line in text.splitlines():
        if re.match(r"\s*(Warning|Error)\b", line):
            raise PathError(f"OpenSTA: {line.strip()}")
    if "TARGE_DONE" not in text.splitlines():
        raise PathError("OpenSTA did not run to the end of its script")
    sections = re.split(r"^TARGE_CASE (\d+) (rise|fall) (\S+)$", text, flags=re.M)
    got = {}
    for k in range(1, len(sections), 4):
        key = (int(sections[k]), sections[k + 1], sections[k + 2])
        body, end = sections[k + 3], sections[k + 2]
        arrival = re.search(r"^\s+(-?\d+\.\d+)\s+data arrival time$", body, re.M)
        last = re.search(rf"^\s+-?\d+\.\d+\s+-?\d+\.\d+ ([\^v]) {re.escape(end)} \(out\)$", body, re.M)
        if key in got:
            raise PathError(f"OpenSTA reported case {key[0]}, {key[1]} to {end} twice")
        if not arrival or not last:
            raise PathError(f"OpenSTA: no path for case {key[0]}, {path.start} {key[1]} to {end}")
        got[key] = ("rise" if last.group(1) == "^" else "fall", float(arrival.group(1)))
    want = {(k, edge, end) for k in range(len(path.cases)) for edge in ("rise", "fall") for end in path.ends}
    if set(got) != want:
        missing = sorted(want - set(got))
        raise PathError(f"OpenSTA reported {len(got)} of {len(want)} cases; first missing: {missing[:1]}")
    return got


def run(folder, path, liberty, sta="sta"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(liberty).is_file():
        raise PathError("Liberty not found", path=liberty)
    (folder / "path.v").write_text(verilog(path))
    (folder / "sta.tcl").write_text(script(path, Path(liberty).resolve(), "path.v"))
    log = folder / "sta.log"
    try:
        done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "sta.tcl"], cwd=folder,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as exc:
        raise PathError(f"cannot run {sta}: {exc.strerror or exc}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PathError(f"OpenSTA exited with status {done.returncode}", path=log)
    return parse(done.stdout + done.stderr, path)
