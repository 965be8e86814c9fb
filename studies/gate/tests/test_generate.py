import importlib.util
import itertools
import subprocess

import pytest

from studies.gate import compare, generate

RAILS = {"awp_buf_dr_8": ("A_T", "A_F"), "awp_and2_dr_2": ("A_T", "A_F", "B_T", "B_F"),
         "awp_xor2_dr_2": ("A_T", "A_F", "B_T", "B_F")}
FUNCTIONS = {"awp_buf_dr_8": lambda a, b: a, "awp_and2_dr_2": lambda a, b: a and b,
             "awp_xor2_dr_2": lambda a, b: a != b}


def devices(text, cell):
    found = compare.counted_devices(text, cell)
    assert found, f"no devices of {cell}"
    return found


def connected(text, cell, levels, start, end):
    """Whether the switches that conduct at these input levels join two nodes; R is low."""
    levels = {**levels, "R_T": False, "R_F": False}
    groups = {}

    def root(node):
        while groups.get(node, node) != node:
            node = groups[node]
        return node

    for (drain, gate, source, _, model, *_), _ in devices(text, cell).items():
        if gate not in levels:
            continue
        conducts = levels[gate] if "nfet" in model else not levels[gate]
        if conducts:
            groups[root(drain)] = root(source)
    return root(start) == root(end)


def codes(cell):
    """Every level of the inputs in which each pair is a spacer or one-hot."""
    pairs = [("A_T", "A_F")] + ([("B_T", "B_F")] if len(RAILS[cell]) == 4 else [])
    for choice in itertools.product((None, True, False), repeat=len(pairs)):
        levels = {}
        for (true, false), value in zip(pairs, choice):
            levels[true], levels[false] = value is True, value is False
        yield choice, levels


def netlist(candidate):
    sizes = generate.RATIOED if candidate == "unconditioned" else generate.chosen_sizes()
    return {cell: generate.netlist(cell, candidate, sizes, candidate) for cell in generate.CELLS}


def test_the_ratioed_sizes_give_the_gate_at_89573e2():
    for cell in generate.CELLS:
        old = subprocess.run(["git", "show", f"89573e2:cells/{cell}.cdl"], capture_output=True, text=True,
                             cwd=generate.ROOT, check=True).stdout
        assert devices(generate.netlist(cell, "ratioed", generate.RATIOED, "unconditioned"), cell) == devices(old, cell)


def test_the_conditioned_candidates_share_every_size_with_cells_generate():
    spec = importlib.util.spec_from_file_location("cells_generate", generate.ROOT / "cells" / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    def parts(found, cell):
        data = {key: count for key, count in found.items() if key[1] in RAILS[cell] and key[4] == generate.PFET}
        rest = {key: count for key, count in found.items() if key not in data}
        return rest, {(key[1], key[5]) for key in data}

    for candidate in ("full_dual", "a_rails"):
        for cell in generate.CELLS:
            ours, our_widths = parts(devices(generate.netlist(cell, candidate, generate.chosen_sizes(), candidate), cell), cell)
            theirs, their_widths = parts(devices(module.netlist(cell), cell), cell)
            assert ours == theirs, (candidate, cell)
            assert {width for _, width in our_widths} == {width for _, width in their_widths}, (candidate, cell)


def test_every_stack_evaluates_its_function_on_its_own_rail():
    for cell in generate.CELLS:
        text = generate.netlist(cell, "full_dual", generate.chosen_sizes(), "full_dual")
        for choice, levels in codes(cell):
            true = connected(text, cell, levels, "D_T", "VGND")
            false = connected(text, cell, levels, "D_F", "VGND")
            if None in choice:
                assert not true and not false, (cell, choice)
            else:
                value = FUNCTIONS[cell](*(choice + (None,))[:2])
                assert (true, false) == (value, not value), (cell, choice)


def test_the_full_dual_conducts_exactly_when_its_stack_does_not():
    for cell, text in netlist("full_dual").items():
        for levels in itertools.product((False, True), repeat=len(RAILS[cell])):
            levels = dict(zip(RAILS[cell], levels))
            for rail in ("T", "F"):
                stack = connected(text, cell, levels, f"D_{rail}", "VGND")
                assert connected(text, cell, levels, f"D_{rail}", "VPWR") != stack, (cell, rail, levels)


def test_the_conditioned_pull_ups_never_fight_their_stack_and_restore_in_the_spacer():
    for candidate in ("full_dual", "a_rails"):
        for cell, text in netlist(candidate).items():
            for choice, levels in codes(cell):
                for rail in ("T", "F"):
                    stack = connected(text, cell, levels, f"D_{rail}", "VGND")
                    pull_up = connected(text, cell, levels, f"D_{rail}", "VPWR")
                    assert not (stack and pull_up), (candidate, cell, rail, choice)
                    if all(value is None for value in choice):
                        assert pull_up, (candidate, cell, rail)


def test_the_a_rails_pull_up_waits_for_the_spacer_of_a():
    for cell, text in netlist("a_rails").items():
        for choice, levels in codes(cell):
            assert connected(text, cell, levels, "D_T", "VPWR") == (choice[0] is None), (cell, choice)


def test_the_unconditioned_precharge_conducts_at_every_code():
    for cell, text in netlist("unconditioned").items():
        for _, levels in codes(cell):
            assert connected(text, cell, levels, "D_T", "VPWR") and connected(text, cell, levels, "D_F", "VPWR")


def test_a_written_schematic_says_it_is_generated(tmp_path):
    for path in generate.write(tmp_path, "full_dual", generate.chosen_sizes(), "full_dual"):
        assert path.read_text().startswith("* generated by studies/gate/generate.py")


def test_a_missing_cell_generator_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        generate.chosen_sizes(tmp_path / "generate.py")
