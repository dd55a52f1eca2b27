# =============================================================================
# stability.py  Loop gain of the bias cell's feedback loops
# =============================================================================

import math
import os
import re
from pathlib import Path

import batch

CELL          = "bias"
PROBED        = "bias_probed"

# loop breaks: instance, terminal index, node in the cell, node after the break
BREAKS = [
    ("xmp9",  2, "vr_gate", "vr_gate_xmp9"),
    ("xmn2a", 2, "ngate",   "ngate_pair"),
    ("xmn2b", 2, "ngate",   "ngate_pair"),
    ("xmn2c", 2, "ngate",   "ngate_pair"),
    ("xmn2d", 2, "ngate",   "ngate_pair"),
]
CORE_DEVICE   = "xmn1"

CORE_DESIGN   = 25e-6     # A
CORE_RANGE    = (0.5, 2.0)

START_HZ      = 10
STOP_HZ       = 10e9
POINTS_PER_DECADE = 20

MEASURES = {
    "vr_ugf":  "the V/R loop gain has no unity-gain crossing",
    "vr_f180": f"the V/R loop phase does not reach -180 degrees below {STOP_HZ / 1e9:g} GHz",
}

FIGURES = ["vr_pm_deg", "vr_gm_db", "vr_ugf_mhz", "vr_dc_gain_db", "cgm_loop_gain", "core_ua"]

fail = batch.failer("stability")


# -----------------------------------------------------------------------------
# Probed copy of the cell
# -----------------------------------------------------------------------------

def subcircuit(netlist_text, name):
    lines = []
    for line in netlist_text.splitlines():
        line = line.split(";")[0]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
                body = [words]
        elif keyword == ".ends":
            return body
        else:
            body.append(words)
    fail(f"no complete .subckt {name} in the netlist")


def probed_copy(body):
    header, devices = body[0], body[1:]
    breaks = {instance: (terminal, node, opened) for instance, terminal, node, opened in BREAKS}
    found = set()

    lines = []
    for words in devices:
        if words[0].startswith("*"):
            continue
        instance = words[0].lower()
        if instance in breaks:
            terminal, node, opened = breaks[instance]
            if len(words) <= terminal or words[terminal].lower() != node:
                fail(f"{instance} does not have {node} at terminal {terminal}, so its loop cannot be broken there")
            words = words[:terminal] + [opened] + words[terminal + 1:]
            found.add(instance)
        lines.append(" ".join(words))

    missing = sorted(set(breaks) - found)
    if missing:
        fail(f"{CELL} has no instance {', '.join(missing)}")

    ports = header[2:] + ["vr_gate", "vr_gate_xmp9", "ngate", "ngate_pair"]
    return "\n".join([f".subckt {PROBED} " + " ".join(ports)] + lines + [f".ends {PROBED}", ""])


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

# Each loop is broken by a zero-volt source in series and a zero-ampere source
# into the forward side, so the operating point is that of the closed cell.
# The loop gain follows from one voltage and one current injection, with each
# current taken into its own side of the break (Middlebrook):
#   Tv = -v(return) / v(forward), Ti = i(return) / i(forward),
#   T  = (Tv Ti - 1) / (Tv + Ti + 2).
# The constant-gm loop is positive feedback, so its gain is printed as -T.
def deck(title, header, probed):
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ} {STOP_HZ:g}"
    core = f"@m.xdut.{CORE_DEVICE}.msky130_fd_pr__nfet_01v8[id]"
    return f"""\
* {title}
.include "{header}"
.include "{probed}"

vdd        vdd           0             {{vdd}}
xdut       vbn vbt vb_in vb_rf vb_lo vbu vdd 0 vr_gate vr_gate_xmp9 ngate ngate_pair {PROBED}

* probes
vloop_vr   vr_gate_xmp9  vr_gate       dc 0 ac 0
iloop_vr   0             vr_gate_xmp9  dc 0 ac 0
vloop_cgm  ngate_pair    ngate         dc 0 ac 0
iloop_cgm  0             ngate_pair    dc 0 ac 0

.control
op
let core_ua = {core} * 1e6
print core_ua

* V/R loop
alter vloop_vr ac=1
{sweep}
let tv = -v(vr_gate) / v(vr_gate_xmp9)
alter vloop_vr ac=0
alter iloop_vr ac=1
{sweep}
let ti = i(vloop_vr) / (1 - i(vloop_vr))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac vr_ugf when loop_db=0 fall=1
meas ac vr_phase find loop_deg at=vr_ugf
meas ac vr_f180 when loop_deg=-180 fall=1
meas ac vr_loss find loop_db at=vr_f180
let vr_pm_deg = 180 + vr_phase
let vr_gm_db = -vr_loss
let vr_ugf_mhz = vr_ugf / 1e6
let vr_dc_gain_db = loop_db[0]
let vr_dc_real = real(loop[0])
print vr_pm_deg vr_gm_db vr_ugf_mhz vr_dc_gain_db vr_dc_real
alter iloop_vr ac=0

* constant-gm loop at low frequency
alter vloop_cgm ac=1
ac lin 1 {START_HZ} {START_HZ}
let tv = -v(ngate) / v(ngate_pair)
alter vloop_cgm ac=0
alter iloop_cgm ac=1
ac lin 1 {START_HZ} {START_HZ}
let ti = i(vloop_cgm) / (1 - i(vloop_cgm))
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let cgm_loop_gain = -real(loop)
print cgm_loop_gain
.endc
.end
"""


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def simulate(folder, header, netlist, corner):
    probed = folder / f"{PROBED}.spice"
    probed.write_text(probed_copy(subcircuit(Path(netlist).read_text(), CELL)))
    path = folder / "stability.sp"
    path.write_text(deck(f"NONDA bias loop gain at {corner}", header, probed))

    log = folder / "stability.log"
    stdout, trouble = batch.run(path, log, fail)
    for measure, meaning in MEASURES.items():
        if any(f"meas ac {measure} " in line for line in trouble):
            fail(f"{meaning} at {corner}, see {log}")
    if trouble:
        fail(f"{path.name} failed ({trouble[0][:120]}), see {log}")

    values = {}
    for name, text in re.findall(r"(?m)^(\w+) = (\S+)$", stdout):
        try:
            values[name] = float(text)
        except ValueError:
            fail(f"{name} in {path.name} reads {text!r}, see {log}")
    for name in FIGURES + ["vr_dc_real"]:
        if name not in values:
            fail(f"{path.name} printed no {name}, see {log}")
        if not math.isfinite(values[name]):
            fail(f"{name} in {path.name} is {values[name]}, see {log}")
    return values


# -----------------------------------------------------------------------------
# Checks and figures
# -----------------------------------------------------------------------------

def main():
    folder = Path(batch.environment("SIGNOFF_DIR", fail))
    netlist = batch.environment("SIGNOFF_NETLIST", fail)
    header = batch.environment("SIGNOFF_HEADER", fail)
    corner = os.environ.get("SIGNOFF_CORNER", "corner")

    values = simulate(folder, header, netlist, corner)

    core = values["core_ua"] * 1e-6
    low, high = (CORE_DESIGN * factor for factor in CORE_RANGE)
    if not low <= core <= high:
        fail(f"bias dead or off its point at {corner}: core current {core * 1e6:.4g} uA, "
             f"expected {low * 1e6:g} to {high * 1e6:g} uA")
    if values["vr_dc_real"] <= 0:
        fail(f"V/R loop gain at {START_HZ} Hz is {values['vr_dc_real']:.4g}, so the loop is not negative feedback")

    for name in FIGURES:
        print(f"{name} = {values[name]:.4f}")


if __name__ == "__main__":
    main()
