"""The model cards of one section of the kit's combined library that the library's cells use.

A whole section of libs.tech/combined/sky130.lib.spice loads in about 8 s, nearly all of it the
legacy discrete models (RF devices, varactors, SONOS, SRAM cells) and the bipolar, diode, resistor
and capacitor files. The cells use nfet_01v8, pfet_01v8, pfet_01v8_hvt and special_nfet_01v8 alone,
so the section is read from the kit at run time and only its parameters, the continuous FET models
and the special_nfet_01v8 cards are kept (about 0.4 s). Nothing of the kit is copied."""

import os
import re
from pathlib import Path

# continuous files of a section: its parameters, the global switches and the FETs
CONTINUOUS = re.compile(r"continuous/(parameters_(fet|res|cap)_\w+|models_global|models_fet)\.spice")
# the discrete cards of the evaluate device, from the section's corner file
SPECIAL = re.compile(r"sky130_fd_pr__special_nfet_01v8__[\w.]+\.spice")
REQUIRED = ("parameters_fet_", "parameters_res_", "parameters_cap_", "models_global", "models_fet",
            ".pm3.spice", "special_nfet_01v8__mismatch")


class ModelError(Exception):
    pass


def library(root=None):
    root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def _words(line):
    return [word.strip("\"'") for word in line.split()]


def section_lines(section, path=None):
    """Lines that load SECTION (tt, ss, ff, sf, fs or one of their _mm forms): its .param
    switches and the includes that the cells need, with whole paths."""
    path = Path(path or library())
    if not path.is_file():
        raise ModelError(f"{path}: no such model library")
    match = re.search(rf"^\.lib {re.escape(section)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise ModelError(f"{path}: no section {section}")

    lines = []
    for line in match[1].splitlines():
        words = _words(line)
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".param":
            lines.append(line.strip())
        elif words[0] == ".include" and len(words) == 2 and CONTINUOUS.fullmatch(words[1]):
            lines.append(f".include {path.parent / words[1]}")
        elif words[0] == ".include" and len(words) == 2 and re.fullmatch(r"corners/\w+\.spice", words[1]):
            corner = path.parent / words[1]
            if not corner.is_file():
                raise ModelError(f"{corner}: no such corner file")
            for inner in corner.read_text().splitlines():
                inner_words = _words(inner)
                if (len(inner_words) == 2 and inner_words[0] == ".include"
                        and SPECIAL.search(inner_words[1])):
                    lines.append(f".include {os.path.normpath(corner.parent / inner_words[1])}")

    includes = "\n".join(line for line in lines if line.startswith(".include"))
    missing = [part for part in REQUIRED if part not in includes]
    if missing:
        raise ModelError(f"{path}: section {section} includes no {', '.join(missing)}")
    for line in lines:
        if line.startswith(".include") and not Path(line.split(None, 1)[1]).is_file():
            raise ModelError(f"{line.split(None, 1)[1]}: no such file")
    return lines


def full_section(section, path=None):
    """The line that loads the whole section, as the kit's documentation gives it."""
    return f".lib {Path(path or library())} {section}"
