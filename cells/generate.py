"""Writes the schematics of the dual-rail cells, cells/awp_*.cdl, for both templates.

Each rail is one self-resetting stage. The stack of special_nfet_01v8 fingers pulls D low; the
pull-up is the reset pfet next to D in series with the dual of the stack on the VPWR side, so that
the precharge cannot conduct while the stack does."""

import argparse
from pathlib import Path

TEMPLATES = ("elbow8", "elbow16")

# fingers of 0.36 um at the top (A) and bottom (B) of a two-high stack, and in the buffer
TOP_FINGERS = 4
BOTTOM_FINGERS = 6
BUFFER_FINGERS = 4

KEEPER = (0.63, 0.7)
OUTPUT = {"gate": (2.4, 2.52), "buf": (5.12, 7.68)}
# reset loop, X to R: (nfet, pfet) of each inverter as (width, length). The first nfet's length sets
# the pulse width; the pfets are not hvt, so that R rises soon after X falls and the width moves less
# between 1.60 and 1.95 V
CHAIN = (((0.42, 0.55), (0.84, 0.15)),
         ((0.84, 0.15), (0.84, 0.15)),
         ((0.84, 0.15), (1.68, 0.15)))

# pull-up width (reset and data pfets alike) of each rail
PULL_UP = {"buf": 7.56, "and2_t": 2.52, "and2_f": 3.36, "xor2": 3.36}

NFET = "sky130_fd_pr__special_nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_LOGIC = "sky130_fd_pr__nfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
CHAIN_PFET = PFET


def fmt(value):
    return f"{value:.2f}".rstrip("0").rstrip(".")


class Rail:
    def __init__(self, rail):
        self.rail = rail
        self.lines = []

    def device(self, name, drain, gate, source, body, model, width, length):
        self.lines.append(f"X{name}{self.rail} {drain} {gate} {source} {body} {model} "
                          f"w={fmt(width)} l={fmt(length)}")

    def fingers(self, name, drain, gate, source, count):
        """`count` fingers of 0.36 um in parallel, written as one instance with m and mult, which
        the kit's models read as that many devices: m multiplies the current and charge, and mult
        scales the mismatch as for separate fingers"""
        self.lines.append(f"X{name} {drain} {gate} {source} VNB {NFET} w=0.36 l=0.15 m={count} mult={count}")

    def stack(self, branches):
        """branches: [(top input, bottom input or None)], each from D to VGND"""
        d = f"D_{self.rail}"
        for index, (top, bottom) in enumerate(branches):
            label = "ABCDE"[index]
            if bottom is None:
                self.fingers(f"E{self.rail}_{label}", d, top, "VGND", BUFFER_FINGERS)
                continue
            middle = f"N{self.rail}{index + 1}"
            self.fingers(f"E{self.rail}_{label}", d, top, middle, TOP_FINGERS)
            self.fingers(f"E{self.rail}_{label}B", middle, bottom, "VGND", BOTTOM_FINGERS)

    def pull_up(self, groups, width):
        """groups: series groups from the reset pfet to VPWR, each a list of parallel branches, each
        branch a list of series inputs"""
        q = f"Q{self.rail}"
        self.device("P", f"D_{self.rail}", f"R_{self.rail}", q, "VPB", PFET, width, 0.15)
        for group_index, group in enumerate(groups):
            top = q if group_index == 0 else f"U{self.rail}{group_index}"
            bottom = "VPWR" if group_index == len(groups) - 1 else f"U{self.rail}{group_index + 1}"
            for branch in group:
                node = top
                for position, net in enumerate(branch):
                    after = bottom if position == len(branch) - 1 else f"V{self.rail}{group_index}{net}"
                    self.device(f"U{group_index}{net.replace('_', '')}_", node, net, after, "VPB", PFET, width, 0.15)
                    node = after

    def output_and_loop(self, kind):
        rail = self.rail
        n, p = OUTPUT[kind]
        self.device("K", f"D_{rail}", f"X_{rail}", "VPWR", "VPB", PFET_HVT, *KEEPER)
        self.device("ON", f"X_{rail}", f"D_{rail}", "VGND", "VNB", NFET_LOGIC, n, 0.15)
        self.device("OP", f"X_{rail}", f"D_{rail}", "VPWR", "VPB", PFET_HVT, p, 0.15)
        previous = f"X_{rail}"
        for index, (nfet, pfet) in enumerate(CHAIN):
            node = f"C{index + 1}_{rail}" if index < len(CHAIN) - 1 else f"R_{rail}"
            self.device(f"C{index + 1}N", node, previous, "VGND", "VNB", NFET_LOGIC, *nfet)
            self.device(f"C{index + 1}P", node, previous, "VPWR", "VPB", CHAIN_PFET, *pfet)
            previous = node


def buf():
    rails = []
    for rail, net in (("T", "A_T"), ("F", "A_F")):
        stage = Rail(rail)
        stage.stack([(net, None)])
        stage.pull_up([[[net]]], PULL_UP["buf"])
        stage.output_and_loop("buf")
        rails.append(stage)
    return "A_T A_F X_T X_F", rails


def and2():
    true = Rail("T")
    true.stack([("A_T", "B_T")])
    true.pull_up([[["A_T"], ["B_T"]]], PULL_UP["and2_t"])
    true.output_and_loop("gate")

    # three two-high stacks, as in the XOR: A_F drives two top positions as A_T does, and D_F carries
    # the drains of three, which keeps a false token in step with a true one along a chain
    false = Rail("F")
    false.stack([("A_F", "B_T"), ("A_F", "B_F"), ("A_T", "B_F")])
    false.pull_up([[["A_T"], ["B_F"]], [["A_F"], ["B_T", "B_F"]]], PULL_UP["and2_f"])
    false.output_and_loop("gate")
    return "A_T A_F B_T B_F X_T X_F", [true, false]


def xor2():
    true = Rail("T")
    true.stack([("A_T", "B_F"), ("A_F", "B_T")])
    true.pull_up([[["A_T"], ["B_F"]], [["A_F"], ["B_T"]]], PULL_UP["xor2"])
    true.output_and_loop("gate")

    false = Rail("F")
    false.stack([("A_T", "B_T"), ("A_F", "B_F")])
    false.pull_up([[["A_T"], ["B_T"]], [["A_F"], ["B_F"]]], PULL_UP["xor2"])
    false.output_and_loop("gate")
    return "A_T A_F B_T B_F X_T X_F", [true, false]


CELLS = {
    "awp_buf_dr_8": ("dual-rail buffer, drive 8: X_T = A_T, X_F = A_F", buf),
    "awp_and2_dr_2": ("dual-rail AND, drive 2: X_T = A_T & B_T, X_F = A_F & (B_T | B_F) | A_T & B_F", and2),
    "awp_xor2_dr_2": ("dual-rail XOR, drive 2: X_T = A_T & B_F | A_F & B_T, X_F = A_T & B_T | A_F & B_F", xor2),
}


def netlist(cell):
    title, build = CELLS[cell]
    ports, rails = build()
    text = f"* generated by cells/generate.py; {title}\n"
    for template in TEMPLATES:
        text += f"\n.subckt {template}__{cell} {ports} VPWR VGND VPB VNB\n"
        for rail in rails:
            text += "\n".join(rail.lines) + "\n"
        text += ".ends\n"
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent))
    parser.add_argument("--keeper-width", type=float, help="a keeper width to try, in um")
    parser.add_argument("--bottom-fingers", type=int, help="fingers at the bottom of a stack, to try")
    parser.add_argument("--output-n", type=float, help="a width of the output nfet of the gates to try, in um")
    arguments = parser.parse_args()
    global KEEPER, BOTTOM_FINGERS
    if arguments.output_n:
        OUTPUT["gate"] = (arguments.output_n, OUTPUT["gate"][1])
    if arguments.keeper_width:
        KEEPER = (arguments.keeper_width, KEEPER[1])
    if arguments.bottom_fingers:
        BOTTOM_FINGERS = arguments.bottom_fingers
    for cell in CELLS:
        (Path(arguments.out) / f"{cell}.cdl").write_text(netlist(cell))


if __name__ == "__main__":
    main()
