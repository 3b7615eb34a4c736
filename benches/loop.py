"""Loop gains of the preamplifier, the continuous reset and the shaper, opened by probes.

The normal and the boosted operating points are solved once and handed to the measuring deck
as nodesets, so its ten operating points (one for each analysis) come without gmin stepping.
"""

import os
import re
import sys

from testbench import spice

ROOT = spice.ROOT
LOOP_NODES = ("xchannel", "in", "out", "amp", "feedback", "sense", "shaped", "shaper_feedback")
DEFAULT_CDET = "10p"


def deck(corner, control, nodesets=""):
    cdet = os.environ.get("SIGNOFF_CDET", DEFAULT_CDET)
    # signoff may give the detector in the header already
    parameter = "" if re.search(r"^\s*\.param\s+cdet\s*=", corner.header, re.I | re.M) else f".param cdet={cdet}"
    return f"""* NONA loop gains, cdet {cdet}
{corner.header}
{parameter}
.include {corner.netlist}
.include {ROOT / 'cells' / 'nona.spice'}
.include {ROOT / 'benches' / 'fixture.spice'}
.include {ROOT / 'benches' / 'loop.spice'}
{nodesets}

.control
set num_threads=1
* operating point
set amp_node = amp
set bleed_node = xchannel.vbleed
set bias_node = xchannel.ibias_csa
.include {ROOT / 'benches' / 'operating_point.control'}
{control}
.endc
.end
"""


# both operating points, the boosted one after the ladder's
# reset drops the options set in the control block, so gmin is given again.
SOLVE = """{normal}
alterparam boosted=1
alterparam power_up_g=0
reset
option gmin=$gmin_now
op
{boosted}"""


def operating_points(corner):
    """Nodesets of the normal and the boosted operating point, each for its own case."""
    control = SOLVE.format(normal=spice.DUMP.format(table="loop_normal.op"),
                           boosted=spice.DUMP.format(table="loop_boosted.op"))
    spice.run(deck(corner, control), corner.folder, "loop_operating_point")
    includes = {}
    for case in ("normal", "boosted"):
        try:
            table = (corner.folder / f"loop_{case}.op").read_text()
        except OSError as error:
            raise spice.SimulationError(f"the {case} operating point was not written: {error}") from None
        path = corner.folder / f"loop_{case}.nodesets"
        path.write_text("\n".join(spice.nodeset_lines(table, LOOP_NODES)) + "\n")
        includes[case] = f".include {path}"
    return f""".if (boosted == 0)
{includes['normal']}
.else
{includes['boosted']}
.endif"""


def main():
    corner = spice.Corner()
    nodesets = operating_points(corner)
    log = spice.run(deck(corner, f".include {ROOT / 'benches' / 'loop.control'}", nodesets),
                    corner.folder, "loop")
    results = re.findall(r"^result (\S+) (\S+)$", log, re.M)
    if not any(name == "preamp_pm_deg" for name, _ in results):
        raise spice.SimulationError("the loop run printed no margins")
    for name, value in results:
        spice.figure(name, float(value))
    for line in log.splitlines():
        if line.startswith("no boosted reset margin"):
            print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
