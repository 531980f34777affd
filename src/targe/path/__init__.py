from dataclasses import dataclass

from ..errors import TargeError

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


class PathError(TargeError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str              # short name, as cells/NAME.toml
    pins: dict             # signal pin -> net


@dataclass
class TimingPath:
    library: str           # targe_t7
    instances: list
    start: str             # the input port that moves
    held: list             # input ports held at a constant in each case
    ends: list             # output ports, each loaded by load_pf
    cases: list            # {held port: level}, one per case
    slew_ns: float         # the start's input slew, 20-80 %
    load_pf: float

    def cell(self, instance):
        return f"{self.library}__{instance.cell}"

    @property
    def cells(self):
        return list(dict.fromkeys(self.cell(i) for i in self.instances))

    @property
    def inputs(self):
        return [self.start, *self.held]


def code(case):
    """A case by the levels of its true rails (b1, b2), each rail p beside its complement pn."""
    return "".join(str(level) for port, level in case.items() if port + "n" in case)


def xor_chain(library, fanouts=(1, 4), slew_ns=0.1225, load_pf=0.005):
    """Two cpl_xor2_1 in a row, as the slice wires them: the first pair made by two inv_1 from one
    input, the second cell loaded by fanout - 1 more, each output read through an inv_1."""
    instances, ends = [], []
    for n in fanouts:
        s = f"_{n}"
        a, an, x, xn, y, yn = (f"{net}{s}" for net in ("a", "an", "x", "xn", "y", "yn"))
        instances += [Instance(f"g1{s}", "inv_1", {"A": "in", "Y": an}),
                      Instance(f"g2{s}", "inv_1", {"A": an, "Y": a}),
                      Instance(f"u1{s}", "cpl_xor2_1", {"A": a, "A_N": an, "B": "b1", "B_N": "b1n", "X": x, "X_N": xn}),
                      Instance(f"u2{s}", "cpl_xor2_1", {"A": x, "A_N": xn, "B": "b2", "B_N": "b2n", "X": y, "X_N": yn})]
        for k in range(1, n):
            instances.append(Instance(f"f{k}{s}", "cpl_xor2_1", {"A": x, "A_N": xn, "B": "b2", "B_N": "b2n",
                                                                 "X": f"fy{k}{s}", "X_N": f"fyn{k}{s}"}))
        instances += [Instance(f"o{s}", "inv_1", {"A": y, "Y": f"out{s}"}),
                      Instance(f"on{s}", "inv_1", {"A": yn, "Y": f"outn{s}"})]
        ends += [f"out{s}", f"outn{s}"]
    cases = [{"b1": b1, "b1n": 1 - b1, "b2": b2, "b2n": 1 - b2} for b1 in (0, 1) for b2 in (0, 1)]
    return TimingPath(library, instances, "in", ["b1", "b1n", "b2", "b2n"], ends, cases, slew_ns, load_pf)


def chain(library, cell, stages, slew_ns, load_pf):
    """stages inverting cells of one kind in a row, from input in to output out."""
    nets = ["in", *(f"n{k}" for k in range(1, stages)), "out"]
    instances = [Instance(f"s{k}", cell, {"A": nets[k], "Y": nets[k + 1]}) for k in range(stages)]
    return TimingPath(library, instances, "in", [], ["out"], [{}], slew_ns, load_pf)
