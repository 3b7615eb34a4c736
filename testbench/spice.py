"""Channel decks for the command testbenches, run through ngspice at a sign-off corner."""

import fcntl
import hashlib
import math
import os
import pathlib
import re
import shutil
import subprocess
import threading

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
EVENT_TIME = 5e-6
EVENT_WINDOW = 7e-6
ELECTRON_CHARGE = 1.602176634e-19

# largest csa output offset at which the operating-point aid is negligible, and the drift
# allowed over the microsecond before an event
AID_WINDOW = 70e-3
BASELINE_DRIFT = 0.5e-3


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed no usable result."""


class Corner:
    """The sign-off corner a command bench runs at, from the environment that signoff sets."""

    def __init__(self, environment=os.environ):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.header = pathlib.Path(environment["SIGNOFF_HEADER"]).read_text()
            self.netlist = pathlib.Path(environment["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(environment["SIGNOFF_DIR"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vref = float(environment["SIGNOFF_VREF"])
        except KeyError as missing:
            raise SimulationError(f"not run by signoff: {missing} is not set") from None
        self.seed = environment.get("SIGNOFF_SEED", "")

    def header_at(self, temp=None, vdd=None):
        """The corner's header, with its temperature or supply replaced."""
        lines = []
        for line in self.header.splitlines():
            if temp is not None and re.match(r"\s*\.temp\b", line, re.I):
                line = f".temp {temp:g}"
            if vdd is not None and re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
                line = f".param vdd={vdd:g}"
            lines.append(line)
        text = "\n".join(lines)
        if temp is not None and f".temp {temp:g}" not in text:
            raise SimulationError("the corner header has no .temp line to replace")
        if vdd is not None and f".param vdd={vdd:g}" not in text:
            raise SimulationError("the corner header has no vdd parameter to replace")
        return text


# the power-up aid on the channel's power-up nets, beside the operating-point aid
POWER_UP_AID = """Xpower_up_aid xdut.xchannel.hold xdut.xchannel.early xdut.xchannel.boost xdut.xchannel.powerup
+ xdut.xchannel.ireplica xdut.xchannel.ipowerup xdut.xchannel.xcsa.near
+ xdut.xchannel.xcsa.high_low xdut.xchannel.xcsa.running vdd power_up_aid"""

OPERATING_POINT = f"""* operating point
set amp_node = xdut.amp
set bleed_node = xdut.xchannel.vbleed
set bias_node = xdut.xchannel.ibias_csa
.include {ROOT}/benches/operating_point.control
"""


def channel_deck(header, netlist, pt, gain, stimulus, analysis, rshot=1e18, nodesets=""):
    """A deck of the whole channel in its bench fixture, with the run's nodesets where it has them."""
    return f"""* NONA channel, pt {pt}, gain {gain}
{header}
.include {netlist}
.include {ROOT / 'cells' / 'nona.spice'}
.include {ROOT / 'benches' / 'fixture.spice'}

Vsupply vdd 0 dc {{vdd}} ac 1
Vreference reference 0 {{vref}}
Rreference reference vref 100
Xdetector in vdd detector rshot={rshot:.6g}
Xcodes pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 codes pt={pt} gain={gain}
Rtest test 0 50
Cload out 0 10p
{stimulus}
Xaid in xdut.amp vref operating_point_aid gm={{aid_gm}}
{POWER_UP_AID}
.param aid_gm=300n
Xdut in test out vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd 0 nona
{nodesets}

.control
set num_threads=1
{OPERATING_POINT}
{analysis}
.endc
.end
"""


# decks shared by the runs of one sign-off
# signoff runs a bench once for each corner and condition that its rows name, and two of them can
# be the same: a corner with no temperature given and the same corner at its own temperature. And
# the tester's decks are the same at every temperature of a corner and in every bench there.
# ngspice gives the same output for the same deck, so a deck whose text and included files match
# one that a run of this sign-off finished takes that run's log and tables. Only the files the
# deck itself includes are read, not the ones they include in turn, which come from the same tree
# in one sign-off; a planted fault's runs share among themselves only. Benches that run
# decks in threads turn this off, since a deck's tables are found as the files that changed in
# its folder while it ran.
SHARING = True
SHARED_DECKS = "shared_decks"


def uncommented(text):
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def deck_key(deck, folder, name):
    """A digest of the deck's name and text, without comments and its own folder's name, and
    of the files it includes."""
    # The corner's header, inside the deck, names the condition in its first comment.
    digest = hashlib.sha256(name.encode())
    digest.update(uncommented(deck).replace(str(folder), "<folder>").encode())
    for found in re.finditer(r"^\s*(?:\.include|\.lib|pre_osdi)\s+(\S+)", deck, re.I | re.M):
        included = pathlib.Path(found.group(1).replace("$ROOT", str(ROOT)))
        if not included.is_absolute():
            included = folder / included
        digest.update(str(included).replace(str(folder), "<folder>").encode())
        # Each bench's copy of the cells names the bench in its first comment.
        if included.suffix in (".spice", ".sp", ".nodesets", ".control", ".lib"):
            digest.update(uncommented(included.read_text(errors="replace")).encode())
        else:
            digest.update(included.read_bytes())
    return digest.hexdigest()[:24]


def written(folder):
    """Modification time and size of each file in the folder."""
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size)
            for path in folder.iterdir() if path.is_file()}


def run(deck, folder, name):
    """Run one deck in batch mode; the log stays beside it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    if not SHARING:
        return checked(ngspice(path, log), path, log)
    shared = folder.parent.parent / SHARED_DECKS
    shared.mkdir(parents=True, exist_ok=True)
    key = deck_key(deck, folder, name)
    entry = shared / key
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "origin").exists():
            for table in entry.iterdir():
                if table.name != "origin":
                    shutil.copyfile(table, folder / table.name)
            print(f"deck {name} taken from the run in {(entry / 'origin').read_text()}", flush=True)
            return checked(0, path, log)
        before = written(folder)
        returncode = ngspice(path, log)
        text = checked(returncode, path, log)
        entry.mkdir(exist_ok=True)
        for table, stamp in written(folder).items():
            if table != path.name and before.get(table) != stamp:
                shutil.copyfile(folder / table, entry / table)
        (entry / "origin").write_text(str(folder))
        return text


def ngspice(path, log):
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=900)
    return result.returncode


def checked(returncode, path, log):
    """The log's text, for a run that ended well."""
    text = log.read_text()
    # a failed attempt of the operating-point ladder is not fatal, the ladder's own check is
    fatal = [line for line in text.splitlines()
             if re.search(r"^\s*error\b|fatal|aborted", line, re.I)
             and not re.search(r"transient op failed|operating point could not be simulated", line, re.I)]
    if returncode != 0 or fatal:
        raise SimulationError(f"ngspice failed on {path}; see {log}")
    return text


# operating point, solved once a run for each condition and pair of codes
# ngspice solves a new operating point for every analysis, and on the channel each one takes
# dynamic gmin stepping, most of a pulse run's time. The first deck at a supply, temperature and
# pair of codes solves it through the ladder and writes its node voltages, and every later deck
# of the run there gets them as .nodeset lines, from which Newton reaches the same point in a few
# iterations. A point at other codes is no help: the pt code moves the reset tail, and from the
# centre codes' point Newton fell back to gmin stepping at most other codes.
CHANNEL_NODES = ("xdut", "in", "out")
DUMP = "set numdgt=12\nprint all > {table}"


def nodeset_lines(table, nodes):
    """.nodeset lines for the circuit nodes in a `print all` table of an operating point.

    A node is kept where its name, or the instance its name starts with, is one of `nodes`.
    Branch currents and device-internal nodes, whose names hold a '#', are left out.
    """
    lines = []
    for number, line in enumerate(table.splitlines(), 1):
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if not found:
            raise SimulationError(f"line {number} of the operating point is not 'name = value': {line!r}")
        name, value = found.groups()
        if "#" in name or not (name in nodes or name.split(".")[0] in nodes):
            continue
        try:
            voltage = float(value)
        except ValueError:
            raise SimulationError(f"line {number} of the operating point holds no number: {line!r}") from None
        if not math.isfinite(voltage):
            raise SimulationError(f"the operating point puts {name} at {value}")
        lines.append(f".nodeset v({name})={voltage:.12g}")
    if not lines:
        raise SimulationError(f"the operating point holds none of the nodes of {', '.join(nodes)}")
    return lines


def condition(header):
    """The header's temperature and supply, as a name."""
    temp = re.search(r"^\s*\.temp\s+(\S+)", header, re.I | re.M)
    vdd = re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)", header, re.I | re.M)
    if not (temp and vdd):
        raise SimulationError("the corner header has no .temp or vdd line")
    return f"{temp.group(1)}C_{vdd.group(1)}V"


def solve_nodesets(deck, folder, name, nodes):
    """Run a deck whose control block ends with DUMP into {name}.op, and write {name}.nodesets."""
    run(deck, folder, name)
    table = pathlib.Path(folder) / f"{name}.op"
    try:
        lines = nodeset_lines(table.read_text(), nodes)
    except OSError as error:
        raise SimulationError(f"{name}: the operating point was not written: {error}") from None
    path = pathlib.Path(folder) / f"{name}.nodesets"
    path.write_text("* operating point of this run, written by its first deck\n" + "\n".join(lines) + "\n")
    return f".include {path}"


# Benches that run pulses in threads solve each condition once between them.
SOLVING = threading.Lock()


def operating_point(corner, header, pt=8, gain=8):
    """The .include line of the channel's nodesets at the header's condition and these codes,
    solved on first use."""
    name = f"operating_point_{condition(header)}_pt{pt}_gain{gain}"
    path = corner.folder / f"{name}.nodesets"
    with SOLVING:
        if path.exists():
            return f".include {path}"
        deck = channel_deck(header, corner.netlist, pt, gain, "", DUMP.format(table=f"{name}.op"))
        return solve_nodesets(deck, corner.folder, name, CHANNEL_NODES)


def stimulus_line(charge_e, kind):
    """The fixture's charge source: a tester step ('calibration') or a BGO pulse ('scintillator')."""
    charge = charge_e * ELECTRON_CHARGE
    if kind == "calibration":
        return f"Xstimulus in calibration step={charge / 1e-12:.6g} t0={EVENT_TIME:g}"
    if kind == "scintillator":
        return f"Xstimulus in vdd scintillator charge={charge:.6g} t0={EVENT_TIME:g}"
    raise ValueError(f"unknown stimulus {kind}")


# largest time step of a pulse run
# At tt the tester's reading at 20 ns came within 0.02% of one at 5 ns, as close as the 10 ns
# that the print step alone gave, in half the time.
MAXIMUM_STEP = 20e-9


def pulse(corner, header, pt, gain, charge_e, kind, name, stop=None):
    """Time and output of one pulse: a tester step ('calibration') or a BGO pulse ('scintillator')."""
    stimulus = stimulus_line(charge_e, kind)
    stop = stop or EVENT_TIME + EVENT_WINDOW
    table = f"{name}.data"
    analysis = f"""save v(out) v(xdut.amp) v(vref)
tran 10n {stop:g} 0 {MAXIMUM_STEP:g}
let offset = v(xdut.amp)[0] - v(vref)[0]
echo "result offset $&offset"
wrdata {table} v(out)"""
    deck = channel_deck(header, corner.netlist, pt, gain, stimulus, analysis,
                        nodesets=operating_point(corner, header, pt, gain))
    log = run(deck, corner.folder, name)
    time, voltage = read_table(corner.folder / table)
    check_operating_point(log, time, voltage, name)
    return time, voltage


def check_operating_point(log, time, voltage, name):
    """The csa output starts near vref and the output is still before the event."""
    found = re.search(r"^result offset (\S+)$", log, re.M)
    if not found:
        raise SimulationError(f"{name}: the run printed no operating point")
    offset = float(found.group(1))
    if not abs(offset) < AID_WINDOW:
        raise SimulationError(f"{name}: the csa output starts {offset * 1e3:.1f} mV from vref")
    early = voltage[(time >= EVENT_TIME - 2e-6) & (time < EVENT_TIME - 1e-6)]
    late = voltage[(time >= EVENT_TIME - 1e-6) & (time < EVENT_TIME)]
    if len(early) < 5 or len(late) < 5:
        raise SimulationError(f"{name}: too few points before the event")
    if abs(late.mean() - early.mean()) > BASELINE_DRIFT:
        raise SimulationError(f"{name}: the output still drifts before the event")


def read_table(path):
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        raise SimulationError(f"no waveform in {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 10:
        raise SimulationError(f"waveform in {path} has too few points")
    return data[:, 0], data[:, 1]


def figure(name, value, digits=5):
    """A figure as signoff reads it: one 'name = number' line."""
    if not numpy.isfinite(value):
        raise SimulationError(f"{name} is not a number")
    print(f"{name} = {value:.{digits}g}", flush=True)


def height(time, voltage):
    from testbench.measure import pulse_height
    return pulse_height(time, voltage, EVENT_TIME, EVENT_WINDOW - 0.5e-6)


def tester_trim(corner, charge_e=2000):
    """Trim as the tester does, at 27 C and 3.3 V, at this corner's process and mismatch.

    The first reading at the centre codes gives pt, the second at pt and gain 8 the gain code.
    Returns both readings and the codes.
    """
    from nona import trim

    header = corner.header_at(temp=27, vdd=3.3)

    def reading(pt, name):
        time, voltage = pulse(corner, header, pt, trim.CENTRE, charge_e, "calibration", name)
        amplitude, peaking = height(time, voltage)
        return trim.Reading(amplitude_mv=amplitude * 1e3, peaking_us=peaking * 1e6, charge_e=charge_e,
                            pt=pt, gain=trim.CENTRE)

    # a second reading at pt 8 would repeat the first
    centre = reading(trim.CENTRE, "tester")
    pt = trim.solve_peaking(centre).pt
    second = centre if pt == trim.CENTRE else reading(pt, "tester_pt")
    return centre, second, trim.solve(centre, second)
