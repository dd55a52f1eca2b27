# =============================================================================
# batch.py  ngspice batch runs for the command benches
# =============================================================================

import os
import re
import subprocess
import sys

SPICE_INIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
set numdgt=10
"""

# ngspice falls back to a transient operating point when gmin and source
# stepping fail, and reports it only as a note, so that note counts as failure.
FAILURES = re.compile(
    r"Transient op started|simulation\(s\) aborted|Timestep too small|no such vector|"
    r"^\s*(Error|ERROR|Fatal)\b|error:|Unable to open|Too (few|many) parameters|"
    r"Undefined parameter|unknown subckt|iteration limit|is not available|failed!",
    re.MULTILINE,
)


def failer(bench):
    def fail(message):
        print(f"{bench}: {message}", file=sys.stderr)
        sys.exit(1)
    return fail


def environment(name, fail):
    value = os.environ.get(name)
    if value is None:
        fail(f"{name} is not set")
    return value


def supply_of(header_text, fail):
    match = re.search(r"(?m)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header_text)
    if not match:
        fail("the header sets no numeric .param vdd")
    return float(match[1])


def code_alters(code, supply, prefix):
    """Control lines that set the four trim sources to code; vectors are
    destroyed first so that a failed op leaves nothing to print."""
    return ["destroy all"] + [f"alter {prefix}{bit} dc={supply if code >> bit & 1 else 0}"
                              for bit in range(4)]


def run(path, log, fail):
    """Run the deck at path in its folder; return stdout and the lines that
    read as failures. A non-zero exit fails the bench at once."""
    folder = path.parent
    (folder / ".spiceinit").write_text(SPICE_INIT)
    env = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode} on {path.name}, see {log}")
    text = done.stdout + "\n" + done.stderr
    trouble = [line.strip() for line in text.split("\n") if FAILURES.search(line)]
    return done.stdout, trouble
