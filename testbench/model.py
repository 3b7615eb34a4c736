"""Parameters of the channel's Verilog-A model from block runs at a corner, and the model's own runs."""

import dataclasses
import math

import numpy

from testbench import spice

ROOT = spice.ROOT
MODEL = ROOT / "build" / "model" / "nona.osdi"

# csa step run: a 2000 e- pulse for the reset's dynamics, then a large one for its limit, five
# times the input range
SMALL_CHARGE_E = 2000
LARGE_CHARGE_E = 40000
PULSE_WIDTH = 10e-9
LARGE_TIME = spice.EVENT_TIME + 30e-6
STEP_STOP = LARGE_TIME + 40e-6
SMALL_WINDOW = 20e-6

# the model's csa in Python: coarse steps, and fine ones across each pulse
COARSE_STEP = 20e-9
FINE_STEP = 1e-9

# frequency bands of the fits, Hz
# The compensation carries current only below a few kHz. Above that the hold node shows mostly
# its wiring to the csa output.
CSA_BAND = (10.0, 2e6)
HOLD_BAND = (10.0, 5e3)
BUFFER_BAND = (1e3, 3e6)
SHAPER_BAND = (10e3, 3e6)

# largest rms misfit, relative to the response, that a fit may leave
MISFIT = 0.02

# sections of the shaper's input strings in the model, as in model/nona.va
SECTIONS = 4


@dataclasses.dataclass
class Parameters:
    """One set of model parameters, at one corner and one pair of codes."""

    pt: int
    gain: int
    csa_gain: float             # V/C at the csa output
    rise_time: float            # s
    reset_time: float           # s, small-signal
    reset_sink_share: float     # of the reset conductance, on the vref side through the tail
    reset_tail_time: float      # s, the pair's tail node
    reset_tail_lead: float      # of the tail's swing, straight from the csa output
    reset_lag_time: float       # s, the mirror on the sense side
    reset_range: float          # V at the csa output
    compensation_time: float    # s
    compensation_prompt_share: float    # of the slow loop's current, without its mirror's lag
    compensation_lag_time: float        # s
    input_level: float          # V below vdd
    buffer_gain: float
    buffer_time: float          # s, buffer output resistance times Cs
    shaper_gain: float          # Cs over Cf2
    input_time: float           # s, Rs Cs
    substrate_share: float      # of Cs, along Rs
    feedback_time: float        # s, Rf Cf2
    loop_gain: float            # at 1/input_time
    follower_gain: float
    follower_time: float        # s, into the 10 pF load
    baseline: float             # V above vref

    def instance(self):
        """The model's parameters as ngspice reads them."""
        names = [field.name for field in dataclasses.fields(self) if field.name not in ("pt", "gain")]
        return " ".join(f"{name}={getattr(self, name):.8g}" for name in names)

    def figures(self):
        """Each parameter as a figure, in the units the datasheet uses."""
        return {
            "csa_gain_mv_per_fc": self.csa_gain * 1e-12,
            "rise_time_ns": self.rise_time * 1e9,
            "reset_time_us": self.reset_time * 1e6,
            "reset_sink_share": self.reset_sink_share,
            "reset_tail_time_us": self.reset_tail_time * 1e6,
            "reset_tail_lead": self.reset_tail_lead,
            "reset_lag_time_us": self.reset_lag_time * 1e6,
            "reset_range_mv": self.reset_range * 1e3,
            "compensation_time_us": self.compensation_time * 1e6,
            "compensation_prompt_share": self.compensation_prompt_share,
            "compensation_lag_time_us": self.compensation_lag_time * 1e6,
            "input_level_v": self.input_level,
            "buffer_gain": self.buffer_gain,
            "buffer_time_ns": self.buffer_time * 1e9,
            "shaper_gain": self.shaper_gain,
            "input_time_us": self.input_time * 1e6,
            "substrate_share": self.substrate_share,
            "feedback_time_us": self.feedback_time * 1e6,
            "loop_gain": self.loop_gain,
            "follower_gain": self.follower_gain,
            "follower_time_ns": self.follower_time * 1e9,
            "baseline_v": self.baseline,
        }


# block decks

def power_up_aid(channel, csa):
    """The bench's power-up aid on the power-up nets of the channel at `channel` and its csa at `csa`."""
    return (f"Xpower_up_aid {channel}hold {channel}early {channel}boost {channel}powerup {channel}ireplica "
            f"{channel}ipowerup {csa}near {csa}high_low\n+ {csa}running vdd power_up_aid")


def codes_line(pt, gain):
    return f"Xcodes pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 codes pt={pt} gain={gain}"


def csa_deck(header, netlist, pt, gain, nodesets=""):
    """The csa in its place in the channel, so that its buffer drives the shaper, with a test current into in.

    Besides the csa output and buf, the run records the reset pair's tail, the gate of its
    mirror and the compensation's hold node, whose currents reach in.
    """
    return f"""* NONA csa in the channel, pt {pt}, gain {gain}
{header}
.include {netlist}
.include {ROOT / 'cells' / 'nona.spice'}
.include {ROOT / 'benches' / 'fixture.spice'}

Vsupply vdd 0 {{vdd}}
Vreference reference 0 {{vref}}
Rreference reference vref 100
Xdetector in vdd detector
{codes_line(pt, gain)}
Rtest test 0 50
Cload out 0 10p
Iprobe vdd in dc 0 ac 1
Xaid in xdut.amp vref operating_point_aid gm={{aid_gm}}
{power_up_aid('xdut.xchannel.', 'xdut.xchannel.xcsa.')}
.param aid_gm=300n
Xdut in test out vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd 0 nona
{nodesets}

.control
set num_threads=1
{spice.OPERATING_POINT}
let in_level = v(vdd) - v(in)
let buf_level = v(xdut.xchannel.buf)
let offset = v(xdut.amp) - v(vref)
echo "result in_level $&in_level"
echo "result buf_level $&buf_level"
echo "result offset $&offset"
ac dec 10 10 100meg
let amp_real = real(v(xdut.amp))
let amp_imag = imag(v(xdut.amp))
let buf_real = real(v(xdut.xchannel.buf))
let buf_imag = imag(v(xdut.xchannel.buf))
let tail_real = real(v(xdut.xchannel.xcsa.rtail))
let tail_imag = imag(v(xdut.xchannel.xcsa.rtail))
let mirror_real = real(v(xdut.xchannel.xcsa.rmirror))
let mirror_imag = imag(v(xdut.xchannel.xcsa.rmirror))
let hold_real = real(v(xdut.xchannel.xcsa.vcomp))
let hold_imag = imag(v(xdut.xchannel.xcsa.vcomp))
wrdata csa_pt{pt}_gain{gain}.data amp_real amp_imag buf_real buf_imag tail_real tail_imag mirror_real mirror_imag hold_real hold_imag
.endc
.end
"""


def pulse_current(time, charge_e):
    """Bench current of a charge pulse: 1 ns edges, PULSE_WIDTH between their middles."""
    level = charge_e * spice.ELECTRON_CHARGE / PULSE_WIDTH
    return [(time, 0.0), (time + 1e-9, level), (time + PULSE_WIDTH, level), (time + PULSE_WIDTH + 1e-9, 0.0)]


def step_deck(header, netlist, pt):
    """The csa alone with its bias, on a 2000 e- and then a large charge pulse into in."""
    points = [(0.0, 0.0)] + pulse_current(spice.EVENT_TIME, SMALL_CHARGE_E) + pulse_current(LARGE_TIME, LARGE_CHARGE_E)
    wave = " ".join(f"{time:.12g} {value:.6g}" for time, value in points)
    return f"""* NONA csa on two charge pulses, pt {pt}
{header}
.include {netlist}
.include {ROOT / 'benches' / 'fixture.spice'}

Vsupply vdd 0 {{vdd}}
Vreference reference 0 {{vref}}
Rreference reference vref 100
Xdetector in vdd detector
{codes_line(pt, 8)}
Rtest test 0 50
Icharge vdd in pwl({wave})
Xaid in amp vref operating_point_aid gm={{aid_gm}}
{power_up_aid('', 'xcsa.')}
.param aid_gm=300n

* blocks as wired in the channel
* The buffer's load does not reach the csa output, so the shaper is left out. The bias block is
* here, so its own power-up logic holds the csa's power-up pins after the operating point.
Xbias ibias_csa ibias_shaper ibias_follower ireset ireplica ipowerup islow hold early boost powerup
+ pt0 pt1 pt2 pt3 vdd 0 bias
Xcsa_bias ibias_csa vbleed vload vcascode vbuffer early powerup vdd 0 csa_bias
Xcsa in test amp amp amp buf vref vbleed vload vcascode vbuffer ireset ireplica ipowerup islow hold
+ early boost powerup vdd 0 csa
Rshaper_reference ibias_shaper 0 100k
Rfollower_reference ibias_follower 0 100k

.control
set num_threads=1
set amp_node = amp
set bleed_node = vbleed
set bias_node = ibias_csa
.include {ROOT / 'benches' / 'operating_point.control'}
save v(amp) v(vref)
tran 10n {STEP_STOP:g}
let offset = v(amp)[0] - v(vref)[0]
echo "result offset $&offset"
wrdata steps_pt{pt}.data v(amp)
.endc
.end
"""


def shaper_deck(header, netlist, codes, buf_level):
    """The shaper and follower with their bias, driven at buf by a stiff source, at each pair of codes."""
    cases = []
    for index, (pt, gain) in enumerate(codes):
        cases.append(f"""alterparam pt_code={pt}
alterparam gain_code={gain}
reset
op
let out_level = v(out) - v(vref)
echo "result out_level_{index} $&out_level"
ac dec 20 10k 100meg
let shaped_real = real(v(shaped))
let shaped_imag = imag(v(shaped))
let out_real = real(v(out))
let out_imag = imag(v(out))
let summing_real = real(v(xshaper.summing))
let summing_imag = imag(v(xshaper.summing))
wrdata shaper_pt{pt}_gain{gain}.data shaped_real shaped_imag out_real out_imag summing_real summing_imag
destroy all""")
    body = "\n\n".join(cases)
    return f"""* NONA shaper and follower
{header}
.include {netlist}
.include {ROOT / 'benches' / 'fixture.spice'}
.param pt_code=8 gain_code=8

Vsupply vdd 0 {{vdd}}
Vreference reference 0 {{vref}}
Rreference reference vref 100
Xcodes pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 codes pt={{pt_code}} gain={{gain_code}}
Vbuf buf 0 dc {buf_level:.6g} ac 1

* blocks as wired in the channel, the csa's references on bench loads
* The drive at buf is stiff because the buffer's output resistance belongs to the model's
* buffer, fitted from the csa run. hold is the csa's, which lets go at its operating point.
Xbias ibias_csa ibias_shaper ibias_follower ireset ireplica ipowerup islow hold early boost powerup
+ pt0 pt1 pt2 pt3 vdd 0 bias
Xcsa_bias ibias_csa vbleed vload vcascode vbuffer early powerup vdd 0 csa_bias
Rreset ireset 0 100meg
Rreplica ireplica 0 100meg
Rpowerup ipowerup 0 100meg
Rslow islow 0 100meg
Vhold hold 0 0
Xshaper buf shaped shaped vref ibias_shaper pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd 0 shaper
Xfollower shaped out ibias_follower vdd 0 follower
Xwire_shaped shaped 0 cparasitic c=20f
Xwire_bias2 ibias_shaper 0 cparasitic c=30f
Xwire_bias3 ibias_follower 0 cparasitic c=30f
Cload out 0 10p

.control
set num_threads=1
{body}
.endc
.end
"""


# readings

def result(log, name):
    """A 'result NAME value' line of a run's log."""
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "result" and words[1] == name:
            value = float(words[2])
            if not math.isfinite(value):
                break
            return value
    raise spice.SimulationError(f"the run printed no {name}")


def read_columns(path, count):
    """A wrdata table of `count` vectors: the scale, then each vector's values."""
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"no table in {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * count or data.shape[0] < 10:
        raise spice.SimulationError(f"table in {path} is not {count} vectors")
    if not numpy.all(numpy.isfinite(data)):
        raise spice.SimulationError(f"table in {path} holds a value that is not a number")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def band(frequency, limits):
    inside = (frequency >= limits[0]) & (frequency <= limits[1])
    if numpy.count_nonzero(inside) < 8:
        raise spice.SimulationError(f"too few points between {limits[0]:g} and {limits[1]:g} Hz")
    return inside


def linear_fit(columns, target):
    """Real coefficients x with columns @ x nearest to the complex target, relative to the target."""
    weight = 1 / numpy.abs(target)
    matrix = numpy.column_stack(columns) * weight[:, None]
    matrix = numpy.vstack([matrix.real, matrix.imag])
    scale = numpy.linalg.norm(matrix, axis=0)
    goal = target * weight
    solution, *_ = numpy.linalg.lstsq(matrix / scale, numpy.concatenate([goal.real, goal.imag]), rcond=None)
    solution = solution / scale
    fitted = numpy.column_stack(columns) @ solution
    return solution, float(numpy.sqrt(numpy.mean(numpy.abs(fitted / target - 1) ** 2)))


def checked(misfit, what):
    if not misfit < MISFIT:
        raise spice.SimulationError(f"the {what} fit leaves {misfit:.1%} rms")


# csa: the input current sees Cf with the rise, the reset pair's two sides and the compensation
# Y = s Cf (1 + s rise) + g (sink tail + (1 - sink)/(1 + s lag)) + g/(s compensation) hold
# tail = (1 + s lead tail_time)/(1 + s tail_time), hold = prompt + (1 - prompt)/(1 + s hold_lag)

def searched(misfit_of, low, high):
    """The time constant between low and high with the least misfit: a grid, then golden section."""
    grid = numpy.logspace(math.log10(low), math.log10(high), 81)
    misfits = [misfit_of(time) for time in grid]
    best = int(numpy.argmin(misfits))
    low, high = math.log(grid[max(best - 1, 0)]), math.log(grid[min(best + 1, grid.size - 1)])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        a, b = high - golden * (high - low), low + golden * (high - low)
        if misfit_of(math.exp(a)) < misfit_of(math.exp(b)):
            high = b
        else:
            low = a
    return math.exp((low + high) / 2)


def fit_hold(frequency, amp, hold):
    """Prompt share and lag of the compensation from its hold node over the csa output.

    The slow loop's transconductor returns part of its current through its own mirror, so the
    hold node integrates the csa output partly at once and partly through a lag.
    """
    inside = band(frequency, HOLD_BAND)
    s = 2j * math.pi * frequency[inside]
    # the hold node falls as the csa output rises
    slope = -s * hold[inside] / amp[inside]

    def attempt(lag):
        return linear_fit([numpy.ones_like(s), 1 / (1 + s * lag)], slope)

    lag = searched(lambda time: attempt(time)[1], 1e-7, 1e-2)
    (prompt, lagging), misfit = attempt(lag)
    checked(misfit, "hold node")
    if not (prompt > 0 and lagging > 0):
        raise spice.SimulationError("the hold node does not integrate the csa output")
    return {"compensation_prompt_share": prompt / (prompt + lagging), "compensation_lag_time": lag,
            "hold_scale": prompt + lagging}


def fit_tail(frequency, amp, tail):
    """Time constant and lead of the reset pair's tail node over the csa output.

    The sense device's gate capacitance carries a share of the output onto the tail at once,
    which is the lead. The fit is linear: tail (1 + s time) = level (1 + s lead time).
    """
    inside = band(frequency, CSA_BAND)
    s = 2j * math.pi * frequency[inside]
    response = tail[inside] / amp[inside]
    weight = 1 / numpy.abs(response)
    matrix = numpy.column_stack([numpy.ones_like(s), s, -s * response]) * weight[:, None]
    goal = response * weight
    (level, leading, time), *_ = numpy.linalg.lstsq(numpy.vstack([matrix.real, matrix.imag]),
                                                    numpy.concatenate([goal.real, goal.imag]), rcond=None)
    fitted = (level + s * leading) / (1 + s * time)
    misfit = float(numpy.sqrt(numpy.mean(numpy.abs(fitted / response - 1) ** 2)))
    checked(misfit, "tail node")
    if not (level > 0 and time > 0 and 0 <= leading < level * time):
        raise spice.SimulationError("the reset pair's tail does not follow the csa output")
    return {"reset_tail_time": time, "reset_tail_lead": leading / (level * time), "tail_level": level}


def fit_csa(frequency, amp, tail, mirror, hold):
    """Feedback capacitance, rise, reset and compensation from the csa output's response to a
    current into in, with the responses of the reset pair's tail, its mirror and the hold node.

    The sink side of the pair follows the tail node and the sense side returns through the
    mirror, so their currents take the shapes of those two nodes, and the hold node gives the
    compensation's. Their shares then come from a linear fit on the measured shapes: the two
    sides can lag alike, and a fit on time constants alone cannot tell them apart. The mirror's
    lag is then fitted for the model's form.
    """
    tail_fit = fit_tail(frequency, amp, tail)
    hold_fit = fit_hold(frequency, amp, hold)
    inside = band(frequency, CSA_BAND)
    s = 2j * math.pi * frequency[inside]
    # the current flows into in, so the csa output falls
    admittance = -1 / amp[inside]

    # shares on the measured shapes, each 1 at low frequency
    sink_shape = tail[inside] / amp[inside] / tail_fit["tail_level"]
    mirror_shape = mirror[inside] / amp[inside]
    mirror_shape = mirror_shape / mirror_shape[0].real
    hold_shape = -hold[inside] / amp[inside] / hold_fit["hold_scale"]
    (capacitance, capacitance_rise, sink, returned, integral), misfit = linear_fit(
        [s, s * s, sink_shape, mirror_shape, hold_shape], admittance)
    checked(misfit, "csa")
    if not (capacitance > 0 and capacitance_rise > 0 and sink > 0 and returned > 0 and integral > 0):
        raise spice.SimulationError("the csa's response does not fit a charge amplifier with a reset")
    conductance = sink + returned
    found = {
        "capacitance": capacitance,
        "rise_time": capacitance_rise / capacitance,
        "reset_time": capacitance / conductance,
        "reset_sink_share": sink / conductance,
        "reset_tail_time": tail_fit["reset_tail_time"],
        "reset_tail_lead": tail_fit["reset_tail_lead"],
        "compensation_time": conductance / integral,
        "compensation_prompt_share": hold_fit["compensation_prompt_share"],
        "compensation_lag_time": hold_fit["compensation_lag_time"],
    }

    # the model's response with the mirror as one lag
    def misfit_at(lag):
        modelled = csa_admittance(frequency[inside], dict(found, reset_lag_time=lag))
        return float(numpy.sqrt(numpy.mean(numpy.abs(modelled / admittance - 1) ** 2)))

    found["reset_lag_time"] = searched(misfit_at, 1e-8, 1e-4)
    found["misfit"] = misfit_at(found["reset_lag_time"])
    checked(found["misfit"], "csa model")
    return found


def csa_admittance(frequency, csa):
    """What the model's csa presents to a current into in, as the csa's AC run reads it."""
    s = 2j * math.pi * numpy.asarray(frequency)
    capacitance = csa["capacitance"]
    conductance = capacitance / csa["reset_time"]
    sink = csa["reset_sink_share"]
    tail_time, lead = csa["reset_tail_time"], csa["reset_tail_lead"]
    prompt, hold_lag = csa["compensation_prompt_share"], csa["compensation_lag_time"]
    reset = conductance * (sink * (1 + s * lead * tail_time) / (1 + s * tail_time)
                           + (1 - sink) / (1 + s * csa["reset_lag_time"]))
    compensation = conductance / (s * csa["compensation_time"]) * (prompt + (1 - prompt) / (1 + s * hold_lag))
    return s * capacitance * (1 + s * csa["rise_time"]) + reset + compensation


def csa_response(csa, time, points):
    """The model's csa output, as model/nona.va, for a piecewise-linear input current; fixed-step RK4."""
    capacitance = csa["capacitance"]
    conductance = capacitance / csa["reset_time"]
    scale = csa["reset_range"]
    limit = conductance * scale
    sink, lead = csa["reset_sink_share"], csa["reset_tail_lead"]
    rise, tail_time, lag = csa["rise_time"], csa["reset_tail_time"], csa["reset_lag_time"]
    integral, prompt, hold_lag = csa["compensation_time"], csa["compensation_prompt_share"], csa["compensation_lag_time"]
    if not rise > 2 * COARSE_STEP:
        raise spice.SimulationError(f"a rise of {rise * 1e9:.1f} ns is too short for the model's time step")
    times = [point[0] for point in points]
    values = [point[1] for point in points]

    def slope(moment, charged, output, tail, lagged, compensation, held):
        current = numpy.interp(moment, times, values)
        pulled = math.tanh(output / scale)
        reset = limit * (sink * (lead * pulled + (1 - lead) * tail) + (1 - sink) * lagged)
        return (-(current + reset + conductance * compensation) / capacitance, (charged - output) / rise,
                (pulled - tail) / tail_time, (pulled - lagged) / lag,
                (prompt * output + (1 - prompt) * held) / integral, (output - held) / hold_lag)

    state = (0.0,) * 6
    outputs = [0.0]
    for start, stop in zip(time[:-1], time[1:]):
        h = stop - start
        k1 = slope(start, *state)
        k2 = slope(start + h / 2, *(x + h / 2 * k for x, k in zip(state, k1)))
        k3 = slope(start + h / 2, *(x + h / 2 * k for x, k in zip(state, k2)))
        k4 = slope(stop, *(x + h * k for x, k in zip(state, k3)))
        state = tuple(x + h / 6 * (a + 2 * b + 2 * c + d) for x, a, b, c, d in zip(state, k1, k2, k3, k4))
        outputs.append(state[1])
    return numpy.array(outputs)


def time_grid(start, stop, pulses):
    """Coarse steps from start to stop, with fine ones across each pulse's edges and top."""
    parts = [numpy.arange(start, stop, COARSE_STEP), [stop]]
    for time in pulses:
        parts.append(numpy.arange(time - 2 * FINE_STEP, time + PULSE_WIDTH + 40 * FINE_STEP, FINE_STEP))
    grid = numpy.unique(numpy.concatenate(parts))
    return grid[(grid >= start) & (grid <= stop)]


def levenberg_marquardt(residual, logs, iterations=200):
    """Least squares in the logarithms of the parameters; returns them and the sum of squares."""
    damping = 1e-3
    cost = float(numpy.sum(residual(logs) ** 2))
    for _ in range(iterations):
        base = residual(logs)
        jacobian = numpy.empty((base.size, logs.size))
        for k in range(logs.size):
            moved = logs.copy()
            moved[k] += 1e-6
            jacobian[:, k] = (residual(moved) - base) / 1e-6
        normal = jacobian.T @ jacobian
        # A parameter held at its bound has a zero column, so the scaled damping alone leaves
        # the system singular; a floor of 1e-12 of the largest diagonal keeps it solvable.
        scale = numpy.diag(normal) + 1e-12 * max(float(numpy.max(numpy.diag(normal))), 1e-300)
        step = numpy.linalg.solve(normal + damping * numpy.diag(scale), -jacobian.T @ base)
        trial_cost = float(numpy.sum(residual(logs + step) ** 2))
        if trial_cost < cost:
            done = cost - trial_cost < 1e-9 * cost
            logs, cost, damping = logs + step, trial_cost, damping / 3
            if done:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break
    return logs, cost


def fit_steps(time, amp, csa):
    """Charge gain and the reset's mirror lag from the 2000 e- pulse, then the reset's input range
    from the large one. The rise, the reset's conductance, its two sides' shares, its tail and the
    compensation stay as the AC run gave them.

    The pulse barely tells the reset's two sides apart once they lag alike. Freed here, the sink
    side's share stayed at 0.54 at tt but ran from 0.60 to 0.82 at slow_cold and from 0.51 to zero
    at fast_hot, for at most 0.13% less misfit. So the shares stay as the AC run measured them,
    on the shapes of the nodes that carry them.
    """
    before = (time >= spice.EVENT_TIME - 1e-6) & (time <= spice.EVENT_TIME)
    if numpy.count_nonzero(before) < 3 or time[-1] < STEP_STOP * 0.999:
        raise spice.SimulationError("the csa's step run is too short")
    output = amp - amp[before].mean()
    small = [(0.0, 0.0)] + pulse_current(spice.EVENT_TIME, SMALL_CHARGE_E)
    both = small + pulse_current(LARGE_TIME, LARGE_CHARGE_E)

    # small pulse, on the model's grid
    grid = time_grid(spice.EVENT_TIME - 1e-6, spice.EVENT_TIME + SMALL_WINDOW, [spice.EVENT_TIME])
    measured = numpy.interp(grid, time, output)
    depth = -measured.min()
    if not depth > 0:
        raise spice.SimulationError("the 2000 e- pulse gives no fall at the csa output")
    trial = dict(csa, reset_range=1.0)

    def residual(logs):
        trial.update(capacitance=math.exp(logs[0]), reset_lag_time=math.exp(logs[1]))
        return (csa_response(trial, grid, small) - measured) / depth

    logs = numpy.log([csa["capacitance"], csa["reset_lag_time"]])
    logs, cost = levenberg_marquardt(residual, logs, iterations=40)
    misfit = math.sqrt(cost / grid.size)
    checked(misfit, "csa step")
    fitted = dict(csa, capacitance=math.exp(logs[0]), reset_lag_time=math.exp(logs[1]), step_misfit=misfit)

    # large pulse: the times at which it returns through 90% and 60% of its depth
    full_grid = time_grid(spice.EVENT_TIME - 1e-6, STEP_STOP, [spice.EVENT_TIME, LARGE_TIME])
    late = full_grid >= LARGE_TIME - 1e-6
    grid = full_grid[late]
    measured = numpy.interp(grid, time, output)
    start = measured[0]

    def return_time(wave):
        fall = start - wave
        top = int(numpy.argmax(fall))
        crossings = []
        for level in (0.9, 0.6):
            below = numpy.nonzero(fall[top:] < level * fall[top])[0]
            if below.size == 0:
                return math.inf
            k = top + below[0]
            share = (fall[k - 1] - level * fall[top]) / (fall[k - 1] - fall[k])
            crossings.append(grid[k - 1] + share * (grid[k] - grid[k - 1]))
        return crossings[1] - crossings[0]

    target = return_time(measured)
    if not math.isfinite(target):
        raise spice.SimulationError("the csa output does not return from the large pulse within the run")

    def modelled(scale):
        wave = csa_response(dict(fitted, reset_range=scale), full_grid, both)
        return return_time(wave[late] - wave[late][0] + start)

    low, high = 1e-3, 1.0
    if not modelled(low) > target > modelled(high):
        raise spice.SimulationError(f"no reset range between {low:g} and {high:g} V returns the large "
                                    f"pulse in {target * 1e6:.2f} us")
    for _ in range(25):
        middle = math.sqrt(low * high)
        if modelled(middle) > target:
            low = middle
        else:
            high = middle
    fitted["reset_range"] = math.sqrt(low * high)
    return fitted


# shaper: Cs, then Rs in SECTIONS sections with the substrate capacitance at their middles

def input_chain(s, gain, input_time, substrate_share):
    """Chain matrix of the input string, for a Cf2 of one farad."""
    resistance = input_time / gain / SECTIONS
    substrate = substrate_share * gain / SECTIONS
    a, b, c, d = numpy.ones_like(s), 1 / (s * gain), numpy.zeros_like(s), numpy.ones_like(s)
    for _ in range(SECTIONS):
        b, d = b + a * resistance / 2, d + c * resistance / 2
        a, c = a + b * s * substrate, c + d * s * substrate
        b, d = b + a * resistance / 2, d + c * resistance / 2
    return a, b, c, d


def transconductance(gain, input_time, loop_gain):
    """The amplifier's gm for a Cf2 of one farad: loop gain over the lumped |Yin| at 1/input_time."""
    return loop_gain * gain / (input_time * math.sqrt(2))


def shaper_response(frequency, gain, input_time, feedback_time, loop_gain, substrate_share):
    """Shaper output and summing node over its input: (Yf - gm) / (Yf (A + gm B)) and 1 / (A + gm B)."""
    s = 2j * math.pi * numpy.asarray(frequency)
    a, b, _, _ = input_chain(s, gain, input_time, substrate_share)
    feedback = s + 1 / feedback_time
    gm = transconductance(gain, input_time, loop_gain)
    summing = 1 / (a + gm * b)
    return summing * (feedback - gm) / feedback, summing


def shaper_admittance(frequency, gain, input_time, loop_gain, substrate_share):
    """Admittance the shaper's input presents to the buffer, over Cs."""
    s = 2j * math.pi * numpy.asarray(frequency)
    a, b, c, d = input_chain(s, gain, input_time, substrate_share)
    gm = transconductance(gain, input_time, loop_gain)
    return (c + d * gm) / (a + gm * b) / gain


def fit_shaper(frequency, shaped, summing):
    """Gain, both time constants, loop gain and substrate share from the shaper's response at its
    output and at its summing node, by Levenberg-Marquardt. The summing node pins the loop gain,
    which the output alone trades against the substrate share."""
    inside = band(frequency, SHAPER_BAND)
    frequency = frequency[inside]
    measured = shaped[inside]
    measured_summing = summing[inside]

    def residual(logs):
        # a trial far off can overflow, and its cost then reads as no improvement
        with numpy.errstate(all="ignore"):
            output, node = shaper_response(frequency, *numpy.exp(logs))
            relative = numpy.concatenate([output / measured - 1, node / measured_summing - 1])
        return numpy.concatenate([relative.real, relative.imag])

    # start from an ideal CR-RC through the response's largest point
    top = int(numpy.argmax(numpy.abs(measured)))
    tau = 1 / (2 * math.pi * frequency[top])
    logs, cost = levenberg_marquardt(residual, numpy.log([2 * abs(measured[top]), tau, tau, 10.0, 0.3]), 300)
    misfit = math.sqrt(cost / (2 * frequency.size))
    checked(misfit, "shaper")
    gain, input_time, feedback_time, loop_gain, substrate_share = numpy.exp(logs)
    return {"shaper_gain": gain, "input_time": input_time, "feedback_time": feedback_time,
            "loop_gain": loop_gain, "substrate_share": substrate_share, "misfit": misfit}


def fit_buffer(frequency, amp, buf, shaper):
    """Buffer gain and output time from buf over the csa output: 1/gain (1 + time Yin/Cs)."""
    inside = band(frequency, BUFFER_BAND)
    load = shaper_admittance(frequency[inside], shaper["shaper_gain"], shaper["input_time"],
                             shaper["loop_gain"], shaper["substrate_share"])
    (inverse, time), misfit = linear_fit([numpy.ones_like(load), load], amp[inside] / buf[inside])
    checked(misfit, "buffer")
    if not (inverse > 0 and time > 0):
        raise spice.SimulationError("the buffer's response does not fit a follower into the shaper")
    return 1 / inverse, time / inverse


def fit_follower(frequency, shaped, out):
    """Follower gain and time: out over shaped is gain/(1 + s time)."""
    inside = band(frequency, SHAPER_BAND)
    s = 2j * math.pi * frequency[inside]
    (inverse, time), misfit = linear_fit([numpy.ones_like(s), s], shaped[inside] / out[inside])
    checked(misfit, "follower")
    if not (inverse > 0 and time > 0):
        raise spice.SimulationError("the follower's response does not fit a follower")
    return 1 / inverse, time / inverse


# parameters at a corner

def parameters(corner, header, codes):
    """Model parameters at each (pt, gain) of `codes`, from block runs at the corner's header.

    The reset pair's input range belongs to its devices, not to its tail, so the large step
    runs once, at the first pt.
    """
    codes = list(dict.fromkeys(codes))
    folder = corner.folder

    # csa in the channel
    csa = {}
    for pt, gain in codes:
        name = f"model_csa_pt{pt}_gain{gain}"
        deck = csa_deck(header, corner.netlist, pt, gain, spice.operating_point(corner, header, pt, gain))
        log = spice.run(deck, folder, name)
        offset = result(log, "offset")
        if not abs(offset) < spice.AID_WINDOW:
            raise spice.SimulationError(f"{name}: the csa output sits {offset * 1e3:.1f} mV from vref")
        frequency, columns = read_columns(folder / f"csa_pt{pt}_gain{gain}.data", 10)
        amp, buf, tail, mirror, hold = (real + 1j * imag for real, imag in zip(columns[::2], columns[1::2]))
        fit = fit_csa(frequency, amp, tail, mirror, hold)
        fit.update(frequency=frequency, amp=amp, buf=buf,
                   input_level=result(log, "in_level"), buf_level=result(log, "buf_level"))
        csa[pt, gain] = fit

    # the reset's dynamics and range on the csa's own pulses, at each pt
    for pt in dict.fromkeys(pt for pt, _ in codes):
        name = f"model_steps_pt{pt}"
        log = spice.run(step_deck(header, corner.netlist, pt), folder, name)
        if not abs(result(log, "offset")) < spice.AID_WINDOW:
            raise spice.SimulationError(f"{name}: the csa output starts away from vref")
        time, amp = spice.read_table(folder / f"steps_pt{pt}.data")
        for (code_pt, gain), fit in csa.items():
            if code_pt == pt:
                csa[code_pt, gain] = fit_steps(time, amp, fit)

    # shaper and follower
    log = spice.run(shaper_deck(header, corner.netlist, codes, csa[codes[0]]["buf_level"]), folder,
                    "model_shaper")
    found = {}
    for index, (pt, gain) in enumerate(codes):
        frequency, (shaped_real, shaped_imag, out_real, out_imag, summing_real, summing_imag) = read_columns(
            folder / f"shaper_pt{pt}_gain{gain}.data", 6)
        shaped = shaped_real + 1j * shaped_imag
        shaper = fit_shaper(frequency, shaped, summing_real + 1j * summing_imag)
        follower_gain, follower_time = fit_follower(frequency, shaped, out_real + 1j * out_imag)
        fit = csa[pt, gain]
        buffer_gain, buffer_time = fit_buffer(fit["frequency"], fit["amp"], fit["buf"], shaper)
        found[pt, gain] = Parameters(
            pt=pt, gain=gain,
            csa_gain=1 / fit["capacitance"], rise_time=fit["rise_time"], reset_time=fit["reset_time"],
            reset_sink_share=fit["reset_sink_share"], reset_tail_time=fit["reset_tail_time"],
            reset_tail_lead=fit["reset_tail_lead"], reset_lag_time=fit["reset_lag_time"],
            reset_range=fit["reset_range"], compensation_time=fit["compensation_time"],
            compensation_prompt_share=fit["compensation_prompt_share"],
            compensation_lag_time=fit["compensation_lag_time"], input_level=fit["input_level"],
            buffer_gain=buffer_gain, buffer_time=buffer_time,
            shaper_gain=shaper["shaper_gain"], input_time=shaper["input_time"],
            substrate_share=shaper["substrate_share"], feedback_time=shaper["feedback_time"],
            loop_gain=shaper["loop_gain"], follower_gain=follower_gain, follower_time=follower_time,
            baseline=result(log, f"out_level_{index}"))
    return found


# the model's own runs

# integration settings, tried in turn
# The second is for a run whose output still moves before the event. Since the model's virtual
# ground became a source, no run has needed it.
INTEGRATION = ("method=gear", "method=gear reltol=1e-4")


def model_deck(parameters, charge_e, corner, kind="scintillator", integration=INTEGRATION[0]):
    return f"""* NONA model, pt {parameters.pt}, gain {parameters.gain}, {charge_e:g} e-, {kind}
.include {ROOT / 'benches' / 'fixture.spice'}
.temp {corner.temp:g}
.param vdd={corner.vdd:g}

Vsupply vdd 0 {{vdd}}
Vreference reference 0 {corner.vref:g}
Rreference reference vref 100
Xdetector in vdd detector
{spice.stimulus_line(charge_e, kind)}
Cload out 0 10p
Nchannel in out vref vdd 0 channel
.model channel nona {parameters.instance()}
* The trapezoidal rule rang up without bound at one code of the slow corner before any pulse.
.options {integration}

.control
pre_osdi {MODEL}
set num_threads=1
save v(out)
* The BGO source rises in 1 ns, and nothing in the model shortens the time step there, so a
* 10 ns step would lose about 1% of the charge at the edge.
tran 1n {spice.EVENT_TIME + spice.EVENT_WINDOW:g}
wrdata model_{kind}_{charge_e:g}.data v(out)
.endc
.end
"""


def model_pulse(parameters, charge_e, corner, folder=None, kind="scintillator"):
    """Time and output of the model on a charge_e pulse, at the corner's supply and temperature.

    A run that fails or whose output still moves before the event is taken again with the next
    integration settings.
    """
    if not MODEL.exists():
        raise spice.SimulationError(f"{MODEL} is not built (make model)")
    folder = folder or corner.folder
    name = f"model_pt{parameters.pt}_gain{parameters.gain}_{kind}_{charge_e:g}"
    faults = []
    for attempt, integration in enumerate(INTEGRATION):
        run_name = name if attempt == 0 else f"{name}_attempt{attempt + 1}"
        try:
            spice.run(model_deck(parameters, charge_e, corner, kind, integration), folder, run_name)
            time, voltage = spice.read_table(folder / f"model_{kind}_{charge_e:g}.data")
        except spice.SimulationError as error:
            faults.append(f"{integration}: {error}")
            continue
        early = voltage[(time >= spice.EVENT_TIME - 2e-6) & (time < spice.EVENT_TIME - 1e-6)]
        late = voltage[(time >= spice.EVENT_TIME - 1e-6) & (time < spice.EVENT_TIME)]
        if len(early) < 5 or len(late) < 5:
            raise spice.SimulationError(f"{run_name}: too few points before the event")
        drift = late.mean() - early.mean()
        # no response
        # A run that crawled at 10 ps steps once came back flat, and its peak was then taken as
        # a figure. A quarter of the CR-RC peak of the csa's step is far under any real one.
        expected = (parameters.csa_gain * charge_e * spice.ELECTRON_CHARGE * parameters.shaper_gain
                    / math.e)
        response = voltage[time >= spice.EVENT_TIME].max() - late.mean()
        if response < expected / 4:
            faults.append(f"{integration}: the output rises {response * 1e3:.3f} mV on the pulse, "
                          f"against some {expected * 1e3:.1f} mV")
            continue
        if abs(drift) <= spice.BASELINE_DRIFT:
            return time, voltage
        faults.append(f"{integration}: the output moves {drift * 1e3:.2f} mV in the microsecond before the event")
    raise spice.SimulationError(f"{name}: no model run settled ({'; '.join(faults)})")
