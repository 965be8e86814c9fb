"""Writes the candidate gate schematics that studies/gate/compare.py measures, one folder of the three
dual-rail cells for each candidate.

Every rail is the stage of cells/generate.py: a stack of special_nfet_01v8 fingers pulls D low, an
inverter drives X, a keeper gated by X holds D and three inverters from X give R. The candidates
differ in the pull-up that R switches on."""

import argparse
import importlib.util
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = "elbow8"

NFET = "sky130_fd_pr__special_nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_LOGIC = "sky130_fd_pr__nfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"

# stack of each rail: branches from D to VGND, each a top input over parallel bottom inputs. The
# chosen gate gives the AND false rail three two-high stacks; the ratioed gate shared A_F's middle node
STACKS = {
    "awp_buf_dr_8": {"T": [("A_T", ())], "F": [("A_F", ())]},
    "awp_and2_dr_2": {"T": [("A_T", ("B_T",))],
                      "F": [("A_F", ("B_T",)), ("A_F", ("B_F",)), ("A_T", ("B_F",))]},
    "awp_xor2_dr_2": {"T": [("A_T", ("B_F",)), ("A_F", ("B_T",))],
                      "F": [("A_T", ("B_T",)), ("A_F", ("B_F",))]},
}
SHARED_STACKS = {**STACKS, "awp_and2_dr_2": {"T": [("A_T", ("B_T",))],
                                            "F": [("A_F", ("B_T", "B_F")), ("A_T", ("B_F",))]}}
PORTS = {"awp_buf_dr_8": "A_T A_F X_T X_F", "awp_and2_dr_2": "A_T A_F B_T B_F X_T X_F",
         "awp_xor2_dr_2": "A_T A_F B_T B_F X_T X_F"}
TITLES = {
    "awp_buf_dr_8": "dual-rail buffer, drive 8: X_T = A_T, X_F = A_F",
    "awp_and2_dr_2": "dual-rail AND, drive 2: X_T = A_T & B_T, X_F = A_F & (B_T | B_F) | A_T & B_F",
    "awp_xor2_dr_2": "dual-rail XOR, drive 2: X_T = A_T & B_F | A_F & B_T, X_F = A_T & B_T | A_F & B_F",
}
CELLS = tuple(STACKS)


@dataclass(frozen=True)
class Sizes:
    top: int
    bottom: int
    buffer: int
    keeper: tuple
    output: dict
    chain: tuple
    pull_up: dict
    chain_pfet: str = PFET_HVT
    stacks: dict = None

    def stack(self, cell, rail):
        return (self.stacks or STACKS)[cell][rail]


# the gate on main at 89573e2
RATIOED = Sizes(
    top=3, bottom=3, buffer=6, keeper=(0.42, 0.7),
    output={"gate": (1.28, 1.92), "buf": (5.12, 7.68)},
    chain=(((0.42, 0.15), (0.42, 0.15)),) * 3,
    pull_up={"buf": (0.84, 0.15), "and2_t": (0.42, 0.25), "and2_f": (0.42, 0.25), "xor2": (0.42, 0.25)},
    stacks=SHARED_STACKS)

# twice the stack of the ratioed gate under a precharge shortened to L 0.15 um; the buffer's precharge
# is widened by the same 1.7 so that it keeps the ratio of the ratioed buffer
LARGER_STACK = replace(
    RATIOED, top=6, bottom=6, buffer=12,
    pull_up={"buf": (1.44, 0.15), "and2_t": (0.42, 0.15), "and2_f": (0.42, 0.15), "xor2": (0.42, 0.15)})


def chosen_sizes(path=ROOT / "cells" / "generate.py"):
    """Sizes of the chosen gate, read from the generator of cells/*.cdl."""
    spec = importlib.util.spec_from_file_location("cells_generate", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    length = 0.15
    return Sizes(top=module.TOP_FINGERS, bottom=module.BOTTOM_FINGERS, buffer=module.BUFFER_FINGERS,
                 keeper=tuple(module.KEEPER), output=dict(module.OUTPUT), chain=tuple(module.CHAIN),
                 pull_up={key: (width, length) for key, width in module.PULL_UP.items()},
                 chain_pfet=module.CHAIN_PFET)


def rail_key(cell, rail):
    if cell == "awp_buf_dr_8":
        return "buf"
    if cell == "awp_and2_dr_2":
        return "and2_t" if rail == "T" else "and2_f"
    return "xor2"


def full_dual(cell, rail, branches):
    """Series groups of the pull-up dual of a stack, from the reset pfet to VPWR: each group is a
    list of parallel branches, each a list of inputs in series. Branches under the same top input
    are taken together, as one top over parallel bottoms, so the three stacks of the AND false rail
    give the same two groups as the shared form. Groups with the shorter series branches are placed
    next to the reset pfet."""
    merged = {}
    for top, bottoms in branches:
        merged.setdefault(top, []).extend(bottoms)
    groups = [[[top]] + ([list(bottoms)] if bottoms else []) for top, bottoms in merged.items()]
    return sorted(groups, key=lambda group: max(len(branch) for branch in group))


def a_rails(cell, rail, branches):
    return [[["A_T", "A_F"]]]


def unconditioned(cell, rail, branches):
    return None


PULL_UPS = {"unconditioned": unconditioned, "full_dual": full_dual, "a_rails": a_rails}


def fmt(value):
    return f"{value:.2f}".rstrip("0").rstrip(".")


def rail_lines(cell, rail, sizes, pull_up):
    lines = []

    def device(name, drain, gate, source, body, model, width, length):
        lines.append(f"X{name}{rail} {drain} {gate} {source} {body} {model} w={fmt(width)} l={fmt(length)}")

    d = f"D_{rail}"
    branches = sizes.stack(cell, rail)

    # stack
    for index, (top, bottoms) in enumerate(branches):
        label = "ABCDE"[index]
        if not bottoms:
            for finger in range(sizes.buffer):
                lines.append(f"XE{rail}_{label}{finger} {d} {top} VGND VNB {NFET} w=0.36 l=0.15")
            continue
        middle = f"N{rail}{index + 1}"
        for finger in range(sizes.top):
            lines.append(f"XE{rail}_{label}{finger} {d} {top} {middle} VNB {NFET} w=0.36 l=0.15")
        for bottom in bottoms:
            for finger in range(sizes.bottom):
                lines.append(f"XE{rail}_{label}{bottom}{finger} {middle} {bottom} VGND VNB {NFET} w=0.36 l=0.15")

    # precharge, alone or under the data pfets
    width, length = sizes.pull_up[rail_key(cell, rail)]
    groups = PULL_UPS[pull_up](cell, rail, branches)
    if groups is None:
        device("P", d, f"R_{rail}", "VPWR", "VPB", PFET, width, length)
    else:
        q = f"Q{rail}"
        device("P", d, f"R_{rail}", q, "VPB", PFET, width, length)
        for group_index, group in enumerate(groups):
            upper = q if group_index == 0 else f"U{rail}{group_index}"
            lower = "VPWR" if group_index == len(groups) - 1 else f"U{rail}{group_index + 1}"
            for branch in group:
                node = upper
                for position, net in enumerate(branch):
                    after = lower if position == len(branch) - 1 else f"V{rail}{group_index}{net}"
                    device(f"U{group_index}{net.replace('_', '')}_", node, net, after, "VPB", PFET, width, length)
                    node = after

    # keeper, output and reset loop
    kind = "buf" if cell == "awp_buf_dr_8" else "gate"
    n, p = sizes.output[kind]
    device("K", d, f"X_{rail}", "VPWR", "VPB", PFET_HVT, *sizes.keeper)
    device("ON", f"X_{rail}", d, "VGND", "VNB", NFET_LOGIC, n, 0.15)
    device("OP", f"X_{rail}", d, "VPWR", "VPB", PFET_HVT, p, 0.15)
    previous = f"X_{rail}"
    for index, (nfet, pfet) in enumerate(sizes.chain):
        node = f"C{index + 1}_{rail}" if index < len(sizes.chain) - 1 else f"R_{rail}"
        device(f"C{index + 1}N", node, previous, "VGND", "VNB", NFET_LOGIC, *nfet)
        device(f"C{index + 1}P", node, previous, "VPWR", "VPB", sizes.chain_pfet, *pfet)
        previous = node
    return lines


def netlist(cell, candidate, sizes, pull_up):
    lines = [f"* generated by studies/gate/generate.py; candidate {candidate}, {TITLES[cell]}", "",
             f".subckt {TEMPLATE}__{cell} {PORTS[cell]} VPWR VGND VPB VNB"]
    for rail in ("T", "F"):
        lines += rail_lines(cell, rail, sizes, pull_up)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def candidates():
    """{candidate: (sizes, pull-up)} of the candidates this generator writes."""
    sizes = chosen_sizes()
    return {"larger_stack": (LARGER_STACK, "unconditioned"), "full_dual": (sizes, "full_dual"),
            "a_rails": (sizes, "a_rails")}


def write(folder, candidate, sizes, pull_up):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in CELLS:
        path = folder / f"{cell}.cdl"
        path.write_text(netlist(cell, candidate, sizes, pull_up))
        paths.append(path)
    return paths


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder that receives one folder a candidate")
    arguments = parser.parse_args()
    for candidate, (sizes, pull_up) in candidates().items():
        write(Path(arguments.out) / candidate, candidate, sizes, pull_up)


if __name__ == "__main__":
    main()
