import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WIDTH = 4


def row_cells(lib="t8"):
    library = tomllib.loads((ROOT / "signoff" / f"{lib}.toml").read_text())["library"]
    prefix = f"targe_{lib}__"
    return sorted(name[len(prefix):] for name in library["cells"] if name != library.get("tap"))


def model(a, b, sub):
    mask = (1 << WIDTH) - 1
    x = (a ^ b ^ (mask if sub else 0)) & mask
    return x, x ^ mask


def netlist(lib):
    prefix = f"targe_{lib}__"
    lines = [
        f"module slice_{lib} (a, b, sub, x, x_n);",
        f"  input [{WIDTH - 1}:0] a;",
        f"  input [{WIDTH - 1}:0] b;",
        "  input sub;",
        f"  output [{WIDTH - 1}:0] x;",
        f"  output [{WIDTH - 1}:0] x_n;",
        "",
        f"  wire [{WIDTH - 1}:0] a_n;",
        f"  wire [{WIDTH - 1}:0] b_n;",
        f"  wire [{WIDTH - 1}:0] bx;",
        f"  wire [{WIDTH - 1}:0] bx_n;",
        "  wire sub_n;",
        "",
        f"  {prefix}inv_1 inv_sub (.A(sub), .Y(sub_n));",
    ]

    # complements
    for i in range(WIDTH):
        lines.append(f"  {prefix}inv_1 inv_a_{i} (.A(a[{i}]), .Y(a_n[{i}]));")
        lines.append(f"  {prefix}inv_1 inv_b_{i} (.A(b[{i}]), .Y(b_n[{i}]));")

    # b ^ sub, then the propagate a ^ b ^ sub
    # the operand pairs go on A, the pass side, and the switching pairs on B, the gates, so that
    # no pass-transistor output drives another cell's pass side
    for i in range(WIDTH):
        lines.append(
            f"  {prefix}cpl_xor2_1 xor_b_{i} (.A(b[{i}]), .A_N(b_n[{i}]), .B(sub), .B_N(sub_n), "
            f".X(bx[{i}]), .X_N(bx_n[{i}]));")
    for i in range(WIDTH):
        lines.append(
            f"  {prefix}cpl_xor2_1 xor_p_{i} (.A(a[{i}]), .A_N(a_n[{i}]), .B(bx[{i}]), .B_N(bx_n[{i}]), "
            f".X(x[{i}]), .X_N(x_n[{i}]));")

    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2 or argv[0] not in ("t8", "t7"):
        sys.exit("usage: slice.py t8|t7 OUT.v")
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist(argv[0]))


if __name__ == "__main__":
    main(sys.argv[1:])
