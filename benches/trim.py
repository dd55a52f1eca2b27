# =============================================================================
# trim.py  Offset trim search and trimmed offset bench
# =============================================================================

import math
import os
import re
from pathlib import Path

import batch

ROOT = Path(__file__).resolve().parent.parent

CODES         = range(16)
UNTRIMMED     = 8
SUPPLY_FLOOR  = 0.2e-3    # A, far below any working doubler
STEP_FLOOR    = 0.3e-3    # V, a DAC without vbu gives none

TYPICAL_TEMP  = 27
TYPICAL_VDD   = 1.8

# The kit's own .lib sections are slow to parse, so the typical header is made
# by pointing the corner header's includes at the typical files instead.
TYPICAL_SWAPS = [
    (r"parameters_fet_\w+\.spice",                   "parameters_fet_tt.spice"),
    (r"parameters_res_\w+\.spice",                   "parameters_res_nom.spice"),
    (r"parameters_cap_\w+\.spice",                   "parameters_cap_nom.spice"),
    (r"corners/\w+\.spice",                          "corners/tt.spice"),
    (r"corners/\w+/specialized_cells\.spice",        "corners/tt/specialized_cells.spice"),
    (r"rescap/res_[a-z]+__cap_[a-z]+\.spice",        "rescap/res_typical__cap_typical.spice"),
    (r"rescap/res_[a-z]+__cap_[a-z]+__lin\.spice",   "rescap/res_typical__cap_typical__lin.spice"),
    (r"(?m)^\.temp\s+\S+",                           f".temp {TYPICAL_TEMP}"),
    (r"(?m)^\.param\s+vdd\s*=\s*\S+",                f".param vdd={TYPICAL_VDD}"),
]

fail = batch.failer("trim")


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def typical_header(text):
    for pattern, replacement in TYPICAL_SWAPS:
        text, count = re.subn(pattern, replacement, text)
        if count == 0:
            fail(f"no match for {pattern} in the header, so the typical header cannot be made")
    return text


def deck(title, header, netlist, vdd):
    lines = [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "cells" / "nonda.spice"}"',
        f'.include "{ROOT / "benches" / "divider_load.spice"}"',
        "",
        "vdd     vdd    0  {vdd}",
        "vdiv    vdiv   0  {vdd}",
        "vin     src    0  0",
        "rin     src    in 50",
        "vtrim3  trim3  0  0",
        "vtrim2  trim2  0  0",
        "vtrim1  trim1  0  0",
        "vtrim0  trim0  0  0",
        "",
        "xdut  in outp outn trim3 trim2 trim1 trim0 vdd 0 nonda",
        "xload outp outn vdiv 0 divider_load",
        "",
        ".control",
    ]

    for code in CODES:
        lines += batch.code_alters(code, vdd, "vtrim")
        lines += [
            "op",
            "let offset = v(outp) - v(outn)",
            "let inner = v(xdut.bp) - v(xdut.bn)",
            "let supply = -i(vdd)",
            f"echo point {code}",
            "print offset inner supply",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def simulate(name, title, header_text, netlist, folder):
    header = folder / f"{name}_header.spice"
    header.write_text(header_text)
    path = folder / f"{name}.sp"
    path.write_text(deck(title, header, netlist, batch.supply_of(header_text, fail)))

    log = folder / f"{name}.log"
    stdout, trouble = batch.run(path, log, fail)
    if trouble:
        fail(f"{path.name} failed ({trouble[0][:120]}), see {log}")

    points = {}
    for block in re.split(r"(?m)^point ", stdout)[1:]:
        code = int(block.split()[0])
        values = dict(re.findall(r"(?m)^(offset|inner|supply)\s*=\s*(\S+)", block))
        try:
            offset, inner, supply = (float(values[key]) for key in ("offset", "inner", "supply"))
        except (KeyError, ValueError):
            fail(f"code {code} in {path.name} has no offset, inner offset or supply, see {log}")
        if not all(math.isfinite(value) for value in (offset, inner, supply)):
            fail(f"code {code} in {path.name} gave a non-finite value, see {log}")
        points[code] = (offset, supply, inner)

    missing = [code for code in CODES if code not in points]
    if missing:
        fail(f"{path.name} gave no operating point for codes {missing}, see {log}")
    return points


def check(points, where):
    supply = min(value[1] for value in points.values())
    if supply < SUPPLY_FLOOR:
        fail(f"bias dead at {where}: supply current {supply * 1e3:.4g} mA, floor {SUPPLY_FLOOR * 1e3:g} mA")
    step = abs(points[0][0] - points[15][0]) / 15
    if step < STEP_FLOOR:
        fail(f"trim DAC inert at {where}: {step * 1e3:.4g} mV per step, floor {STEP_FLOOR * 1e3:g} mV")
    return step


# -----------------------------------------------------------------------------
# Search at typical, measure at the run's corner
# -----------------------------------------------------------------------------

def main():
    folder = Path(batch.environment("SIGNOFF_DIR", fail))
    netlist = batch.environment("SIGNOFF_NETLIST", fail)
    corner_header = Path(batch.environment("SIGNOFF_HEADER", fail)).read_text()
    corner = os.environ.get("SIGNOFF_CORNER", "corner")

    # Mismatch draws follow the seed and not the section, so the code found
    # here is the one this sample keeps at every corner.
    search_header = typical_header(corner_header)
    search = simulate("trim_search", "NONDA offset trim, code search at typical",
                      search_header, netlist, folder)
    check(search, "typical")
    code = min(CODES, key=lambda candidate: abs(search[candidate][0]))

    if search_header == corner_header:
        held = search
    else:
        held = simulate("trim_corner", f"NONDA offset trim, codes at {corner}",
                        corner_header, netlist, folder)
    step = check(held, corner)

    offset = held[code][0]
    untrimmed = held[UNTRIMMED][0]
    print(f"code = {code}")
    print(f"offset_mv = {abs(offset) * 1e3:.4f}")
    print(f"offset_untrimmed_mv = {abs(untrimmed) * 1e3:.4f}")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"range_mv = {7.5 * step * 1e3:.4f}")
    print(f"reach_margin_mv = {(7.5 * step - abs(untrimmed)) * 1e3:.4f}")
    print(f"buffer_dc_gain = {(held[15][0] - held[0][0]) / (held[15][2] - held[0][2]):.4f}")
    print(f"offset_signed_mv = {offset * 1e3:.4f}")
    print(f"offset_untrimmed_signed_mv = {untrimmed * 1e3:.4f}")
    print(f"search_offset_signed_mv = {search[code][0] * 1e3:.4f}")
    print(f"supply_ma = {held[code][1] * 1e3:.4f}")


if __name__ == "__main__":
    main()
