import subprocess
from pathlib import Path

from ..char.deck import SPICEINIT
from ..char.library import netlist_ports
from . import SUPPLIES, PathError

# every case: the held inputs change, the path settles, then the start rises and falls
SETTLE_NS = 2.0
EDGE_NS = 4.0
CASE_NS = SETTLE_NS + 2 * EDGE_NS
HELD_RAMP_NS = 0.05
MAX_STEP_PS = 2


def ramp_ns(path):
    """The start's whole ramp, whose 20-80 % part is the path's slew."""
    return path.slew_ns / 0.6


def edges(path):
    """(case, start edge, t0, t1) in ns: each edge of the start and the time until the next event."""
    out = []
    for k in range(len(path.cases)):
        t = k * CASE_NS + SETTLE_NS
        out += [(k, "rise", t, t + EDGE_NS), (k, "fall", t + EDGE_NS, t + 2 * EDGE_NS)]
    return out


def stop_ns(path):
    return len(path.cases) * CASE_NS


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.6g}n {v}" for t, v in points) + ")"


def _level(bit):
    return "{vdd}" if bit else "0"


def start_source(path):
    points, full = [(0, _level(0))], ramp_ns(path)
    for _, edge, t0, _ in edges(path):
        before, after = (0, 1) if edge == "rise" else (1, 0)
        points += [(t0, _level(before)), (t0 + full, _level(after))]
    return _pwl(points)


def held_source(path, port):
    levels = [case[port] for case in path.cases]
    points = [(0, _level(levels[0]))]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = k * CASE_NS
            points += [(t, _level(levels[k - 1])), (t + HELD_RAMP_NS, _level(levels[k]))]
    return _pwl(points)


def connections(path, instance, ports):
    """The instance's nets in the order of its netlist's ports."""
    unknown = set(instance.pins) - set(ports)
    if unknown:
        raise PathError(f"{instance.name}: {path.cell(instance)} has no pin {', '.join(sorted(unknown))}")
    nets = []
    for port in ports:
        if port in instance.pins:
            nets.append(instance.pins[port])
        elif port in SUPPLIES:
            nets.append(SUPPLIES[port])
        else:
            raise PathError(f"{instance.name}: pin {port} of {path.cell(instance)} is not connected")
    return nets


def text(path, header, netlist):
    lines = [f"* {path.library}: a path of its cells, extracted, against OpenSTA",
             f'.include "{header}"', f'.include "{netlist}"',
             "Vpwr vpwr 0 {vdd}", f"Vstart {path.start} 0 {start_source(path)}"]
    lines += [f"Vheld_{port} {port} 0 {held_source(path, port)}" for port in path.held]
    for instance in path.instances:
        nets = connections(path, instance, netlist_ports(netlist, path.cell(instance)))
        lines.append(f"X{instance.name} {' '.join(nets)} {path.cell(instance)}")
    lines += [f"Cload_{end} {end} 0 {path.load_pf * 1e3:g}f" for end in path.ends]
    probes = " ".join(f"v({node})" for node in (path.start, *path.ends))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop_ns(path):g}n 0 {MAX_STEP_PS}p",
              f"wrdata waves.txt {probes}", "echo TARGE_DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, path, header, netlist, ngspice="ngspice"):
    """ngspice on the path in folder: the waveform file. A failed run is a PathError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "path.sp").write_text(text(path, header, netlist))
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    log = folder / "path.log"
    with open(log, "w") as stream:
        try:
            rc = subprocess.run([ngspice, "-b", "path.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
        except OSError as exc:
            raise PathError(f"cannot run {ngspice}: {exc.strerror or exc}") from None
    out = log.read_text(errors="replace")
    bad = [line for line in out.splitlines() if line.lower().startswith(("error", "fatal"))
           or "timestep too small" in line.lower()]
    if rc != 0 or bad or "TARGE_DONE" not in out.splitlines() or not waves.is_file():
        reason = bad[0] if bad else f"exit {rc}" if rc else "the run did not finish"
        raise PathError(f"ngspice: {reason}", path=log)
    return waves
