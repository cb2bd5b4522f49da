#!/usr/bin/env python3
"""Closed-loop bench of domainclock at one corner, run by signoff with every block in cell."""

import argparse
import math
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import measure  # noqa: E402
import settled  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 3.2e9
REF_PERIOD = 10e-9
# fb_clk leads by the step
PHASE_STEP = -500e-12
# The settling run takes the step in lock, by moving the reference's edges later. By then the
# bias block, which the logic's reset leaves off for the first nanoseconds of the run, and the
# pump's 200 ns bias filter have settled. At ss_hot the acquisition leaves a tail in the loop's
# zero near 200 kHz that still creeps a few ps up to 3 us, so the lock is judged later.
STEP_AT = 3.5e-6
STEP_REFERENCE_CYCLES = 20
RELEASE = 12e-9
# The ten-cycle runs start from the settled amplitude state and hold vctrl at its start value
# while the wells take the kick, then release the dividers.
START_HOLD = 5e-9
# Step limit of the held and ten-cycle runs. At 6.25 ps the varactor model overflowed in one
# of the three runs at tt and at ff_cold.
TEN_CYCLE_STEP = 5e-12
# The held run is made again at the lock point it shows when that lies further than this away.
HELD_MOVE = 0.01
COLLAPSE = "Timestep too small"
# The ten-cycle runs judge ten reference cycles that start this many cycles after the pump is
# turned on. The held run reads the frequency over the first HELD_CYCLES of them.
PUMP_CYCLES = 1
CYCLES = 10
HELD_CYCLES = 4
DRIFT_LIMIT = 2e-12
# The first judged edge of each ten-cycle run against the settled error plus its offset
OPENING_LIMIT = 5e-12
# The fit's, loopgain's and the model bench's Kvco at the lock band must agree this closely.
KVCO_AGREEMENT = 0.05
OSC_PREFIX = "xosc.xvco"
STATE_REUSE = 0.01
TOP_PREFIX = "xtop.xvco"
MODEL_STEP = ROOT / "build" / "model" / "step"
VCTRL_MIN, VCTRL_MAX = 0.4, 1.4
FILTER_LOW, FILTER_MIDDLE = 1e3, 1e6
# The Verilog-A divider's fb_clk follows its phase through 100 ohm into a few tens of fF, a few
# ps that the model's step response cannot tell from zero.
VA_DIVIDER_DELAY = 0.0
COSIM_LIBRARY = ROOT / "build" / "cosim" / "domainclock_cosim.so"
# Bit order of the wrapper's output vector, first bit the most significant
LOGIC_OUTPUTS = ("bias_en", "vco_en", "pump_en", "hold", "band5", "band4", "band3", "band2", "band1", "band0",
                 "div_rst_n", "out_en", "track_en", "lock", "cal_fail")
LOGIC_DRIVES = ("bias_en", "vco_en", "pump_en", "hold", "band0", "band1", "band2", "band3", "band4", "band5",
                "div_rst_n", "out_en", "track_en")
LOGIC_INPUTS = ("ref_clk", "fb_clk", "vwin_hi", "vwin_lo", "vwin_far_hi", "vwin_far_lo")
RESET_RELEASE = 6e-9
SETTLE_PROBE = 300e-9
LOGIC_EDGE = 100e-12
BANDS = 64


BenchError = bench.BenchError
spice_time = bench.spice_time


class Corner(bench.Corner):
    def __init__(self):
        super().__init__()
        self.receiver = None
        self.checks = {}
        self.problem = None
        self.states = {}
        self.notes = []
        self.int_per_vctrl = None


def settled_check(name, columns, prefix, state, start, stop, tracking=None):
    try:
        return settled.check(name, columns, prefix, state, start, stop, tracking)
    except settled.SettledError as error:
        raise BenchError(str(error)) from None


def state_at(corner, band, vctrl):
    """The band's settled state at vctrl: the nearest one made, when within STATE_REUSE, or a
    settled run of its own from the operating point. The state's integrator depends on vctrl
    through the tank's loss, and the varactor bias recovers from the swing's push over about
    150 ns, so every state is made the same way and has the same age: states started from a
    neighbour read false curvature in the fit (93 MHz/V2 at ff_cold)."""
    near = min(corner.states, key=lambda made: abs(made - vctrl))
    if abs(near - vctrl) <= STATE_REUSE:
        return corner.states[near]
    corner.states[vctrl] = settled_state(corner, band, vctrl)
    return corner.states[vctrl]


def settled_state(corner, band, vctrl, start=None, first=settled.NEARBY, finer=0, label="settled"):
    """The band's settled amplitude state at vctrl, from runs of the oscillator alone with vctrl
    held through 100 ohm and 1 pF, at the ten-cycle runs' step limit, started from start where
    given and finer levels finer."""
    levels = {"bias_en": 1, "vco_en": 1} | band_levels(band)
    vectors = settled.vectors(OSC_PREFIX)

    def run(attempt, stop, lines, level):
        name = f"{label}_b{band:02d}_{vctrl:.3f}_{attempt}".replace(".", "p")
        body = f"""vdd vdd 0 {{vdd}}
vvctrl vctrl_source 0 {vctrl:.6f}
rvctrl vctrl_source vctrl 100
cvctrl vctrl 0 1p
{logic_drivers(levels)}
{oscillator_top()}
xosc vctrl band0 band1 band2 band3 band4 band5 vco_en bias_en vdd 0 oscillator
{lines}
{transient(name, stop, TEN_CYCLE_STEP, vectors)}"""
        ngspice(corner, name, body, level)
        return measure.read_wrdata(corner.folder / f"{name}.dat", ["time", *vectors]), corner.step_levels[name]

    try:
        if start is None:
            return settled.settle(run, OSC_PREFIX, band, vctrl, finer=finer)
        return settled.settle(run, OSC_PREFIX, band, vctrl, first, start=start, finer=finer)
    except settled.SettledError as error:
        raise BenchError(str(error)) from None


def alone_points(corner, band, voltages, states):
    """Frequencies of the oscillator alone at voltages, read from the regulated end of each one's
    settled run, all at one step level, and that level. A state left coarser than the finest is
    made again from itself at the finest."""
    def remake(state, level):
        again = settled_state(corner, band, state.vctrl, state, settled.SAME, level, "again")
        corner.states[state.vctrl] = again
        return again

    found = settled.at_one_level([states(vctrl) for vctrl in voltages], remake)
    corner.int_per_vctrl = (found[-1].values["int"] - found[0].values["int"]) / (voltages[-1] - voltages[0])
    return [state.frequency for state in found], found[0].level


def ngspice(corner, name, body, finer=0):
    """Run one deck with the top netlist included, in the corner's folder, and return its log."""
    return bench.ngspice(corner, name, body, includes=[ROOT / "spice" / "domainclock.sp"], finer=finer)


def logic_drivers(levels, changes=()):
    """Bench sources for the logic's outputs, each through a kit buffer as the logic's cells would drive them.

    levels maps a port to 0 or 1; changes holds (port, time, level) for ports that switch once."""
    lines = ["vlogic vdd_logic 0 {vdd}"]
    switching = {port: (at, level) for port, at, level in changes}
    for port, level in levels.items():
        if port in switching:
            at, later = switching[port]
            start, end = f"{level}*{{vdd}}", f"{later}*{{vdd}}"
            wave = f"pwl(0 {{{start}}} {spice_time(at)} {{{start}}} {spice_time(at + LOGIC_EDGE)} {{{end}}})"
        else:
            wave = f"{{{level}*vdd}}"
        lines.append(f"vsrc_{port} src_{port} 0 {wave}")
        lines.append(f"xdrv_{port} src_{port} 0 0 vdd_logic vdd_logic {port} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def band_levels(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(6)}


def output_loads():
    lines = []
    for side in ("p", "n"):
        lines.append(f"xspine_{side} clk_out_{side} 0 0 vdd_logic vdd_logic spine_{side} sky130_fd_sc_hd__clkbuf_16")
        lines.append(f"cwire_{side} clk_out_{side} 0 50f")
        lines.append(f"cspine_{side} spine_{side} 0 20f")
    return "\n".join(lines)


TOP = ("xtop ref_in bias_en vco_en pump_en hold band0 band1 band2 band3 band4 band5 div_rst_n out_en track_en "
       "clk_out_p clk_out_n ref_clk fb_clk vwin_hi vwin_lo vwin_far_hi vwin_far_lo vctrl vdd 0 domainclock")
# A short current pulse across the tank starts the oscillator. An .ic on the tank would put the
# operating point's coil short across the forced voltage and drive amps through the coil.
KICK = "ikick xtop.tank_n xtop.tank_p pulse(0 2m 0.1n 20p 20p 100p 1)"


def reference(delay, corner=None):
    """1.0 V peak-to-peak square wave with 300 ps edges through 50 ohm, first rising at delay.

    The wave is in the phase it would have had before time zero, high or low, so a receiver
    started in its settled state sees no extra long pulse."""
    phase = delay % REF_PERIOD
    if phase < 5.05e-9:
        wave = f"pulse(0 1.0 {spice_time(phase)} 300p 300p 4.7n 10n)"
    else:
        wave = f"pulse(1.0 0 {spice_time(phase - 5.0e-9)} 300p 300p 4.7n 10n)"
    lines = f"vref ref_src 0 {wave}\nrref ref_src ref_in 50\ncpad ref_in 0 200f"
    if corner is not None:
        lines += "\n" + receiver_ic(corner.receiver, delay)
    return lines


def stepped_reference(delay, corner, at, step):
    """The reference of reference(delay), its edges from the first one after at moved by -step.

    Two sources differ only in delay and a behavioural source switches between them while
    both are low, 8 ns after a rising edge."""
    switch = delay + math.floor((at - delay) / REF_PERIOD) * REF_PERIOD + 8e-9
    early = reference(delay, corner).replace("vref ref_src 0", "vref_early ref_early 0", 1)
    late = reference(delay - step).split("\n")[0].replace("vref ref_src 0", "vref_late ref_late 0", 1)
    lines = early.split("\n")
    return "\n".join([lines[0], late, f"bref ref_src 0 v = time < {switch:.6e} ? v(ref_early) : v(ref_late)", *lines[1:]]), switch


OSCILLATOR = ("xbias", "xvco", "xcoil", "xcml", "xdiv2")


def oscillator_top():
    """The top cut down to the bias, the tank and its real loads, for short runs of the oscillator alone."""
    lines = (ROOT / "spice" / "domainclock.sp").read_text().replace("\n+", " ").split("\n")
    kept, nets, found = [], set(), []
    for line in lines:
        words = line.split()
        if words and words[0].lower() in OSCILLATOR:
            found.append(words[0].lower())
            nets.update(words[1:-1])
            kept.append(line)
    if sorted(found) != sorted(OSCILLATOR):
        raise BenchError(f"spice/domainclock.sp: expected the instances {', '.join(OSCILLATOR)}, found {', '.join(found)}")
    loads = [line for line in lines if line.split() and line.split()[0].lower().startswith("cw_") and line.split()[1] in nets]
    return "\n".join([".subckt oscillator vctrl band0 band1 band2 band3 band4 band5 vco_en bias_en vdd vss", *kept, *loads,
                      ".ends oscillator"])


def receiver_state(corner):
    """A run of ref_rx alone long enough to settle its coupling. Returns receiver(delay): the
    settled voltage of its coupled input at time zero for a reference first rising at delay.

    Every closed-loop run starts the receiver there. Its 80 ns bias time constant would otherwise
    move the reference edges by hundreds of picoseconds over the first cycles."""
    stop = 800e-9
    body = f"""vdd vdd 0 {{vdd}}
{reference(1e-9)}
xrx ref_in ref_clk vdd 0 ref_rx
cload ref_clk 0 30f
{transient("receiver", stop, 20e-12, ["v(xrx.g1)"])}"""
    ngspice(corner, "receiver", body)
    columns = measure.read_wrdata(corner.folder / "receiver.dat", ["time", "v(xrx.g1)"])
    last_rise = 1e-9 + (int((stop - 1e-9) / REF_PERIOD) - 1) * REF_PERIOD

    def receiver(delay):
        return measure.value_at(columns["time"], columns["v(xrx.g1)"], last_rise - delay % REF_PERIOD)

    return receiver


def receiver_ic(receiver, delay):
    return f".ic v(xtop.xref.g1)={receiver(delay):.6f}"


def transient(name, stop, step, vectors):
    """A transient to stop with at most step a time step, writing vectors to NAME.dat."""
    return f""".tran 5p {spice_time(stop)} 0 {spice_time(step)}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat {' '.join(vectors)}
.endc"""


def first_edges(corner, name, circuit, stop, step, fb_after):
    """Run a short probe and return its first ref_clk edge after 5 ns and its first fb_clk edge after fb_after."""
    ngspice(corner, name, circuit + "\n" + transient(name, stop, step, ["v(ref_clk)", "v(fb_clk)"]))
    columns = measure.read_wrdata(corner.folder / f"{name}.dat", ["time", "v(ref_clk)", "v(fb_clk)"])
    ref = [edge for edge in measure.crossings(columns["time"], columns["v(ref_clk)"], corner.vdd / 2) if edge > 5e-9]
    fb = [edge for edge in measure.crossings(columns["time"], columns["v(fb_clk)"], corner.vdd / 2) if edge > fb_after]
    if not fb or not ref:
        raise BenchError(f"{name} saw no ref_clk edge after 5 ns or no fb_clk edge after {fb_after * 1e9:g} ns")
    return ref[0], fb[0]


def oscillator_frequency(corner, band, vctrl, stop=14e-9, start=6e-9, step=5e-12):
    """Frequency of the oscillator at a band with vctrl held by the bench, from div2's edges after start."""
    return oscillator_run(corner, band, vctrl, stop, start, step)[0]


def oscillator_run(corner, band, vctrl, stop, start, step, finer=0):
    """oscillator_frequency started finer levels finer. Returns the frequency and the level the run ended at."""
    name = f"osc_b{band:02d}_{vctrl:.3f}_{stop * 1e9:.0f}".replace(".", "p")
    levels = {"bias_en": 1, "vco_en": 1} | band_levels(band)
    kick = KICK.replace("xtop.", "xosc.")
    vectors = ["v(xosc.clk1g6)"]
    body = f"""vdd vdd 0 {{vdd}}
vvctrl vctrl 0 {vctrl}
{logic_drivers(levels)}
{oscillator_top()}
xosc vctrl band0 band1 band2 band3 band4 band5 vco_en bias_en vdd 0 oscillator
{kick}
{transient(name, stop, step, vectors)}"""
    # On the extracted core at ff_cold one run ended with its step collapsed at the stop time,
    # after an overflow had sent it one level finer. Such a run is started again one level finer
    # each time, up to the overflow's last level.
    level = finer
    while True:
        try:
            ngspice(corner, name, body, level)
            break
        except BenchError as error:
            if COLLAPSE not in str(error) or level >= spicerun.RETRIES:
                raise
            level += 1
    columns = measure.read_wrdata(corner.folder / f"{name}.dat", ["time", *vectors])
    edges = [edge for edge in measure.crossings(columns["time"], columns["v(xosc.clk1g6)"], corner.vdd / 2) if edge > start]
    if len(edges) < 8:
        raise BenchError(f"band {band}: div2 gave {len(edges)} edges after {start * 1e9:g} ns; the oscillator or div2 did not run")
    return 2 * (len(edges) - 1) / (edges[-1] - edges[0]), corner.step_levels[name]


def rising(band, middle, kvco, kvco2, what):
    """Fails when the curve of kvco and kvco2 about middle does not rise over the whole pump window."""
    try:
        measure.rising_tuning(middle, kvco, kvco2, VCTRL_MIN, VCTRL_MAX)
    except measure.MeasureError as error:
        raise BenchError(f"band {band}: {error}, in {what}") from None


def inside_window(band, vctrl, what):
    """Fails when the vctrl that puts band at the target lies outside the pump window."""
    if not VCTRL_MIN <= vctrl <= VCTRL_MAX:
        raise BenchError(f"band {band}: {what} puts {TARGET_HZ / 1e9:g} GHz at vctrl {vctrl:.3f} V, outside the pump "
                         f"window of {VCTRL_MIN:g} to {VCTRL_MAX:g} V, so the loop can't lock in this band")


def pick_band(corner):
    """Band nearest the target at vdd/2: a binary search over the monotonic band table, then its neighbours."""
    seen = {}

    def frequency(band):
        if band not in seen:
            seen[band] = oscillator_frequency(corner, band, corner.vdd / 2)
        return seen[band]

    low, high = 0, BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) > TARGET_HZ:
            low = middle
        else:
            high = middle
    for band in (low - 1, low, high, high + 1):
        if 0 <= band < BANDS:
            frequency(band)
    best = min(seen, key=lambda band: abs(seen[band] - TARGET_HZ))
    return best, seen


def whole_loop(corner, band, stop):
    """The whole loop on transistors: pump off and dividers held until the oscillator runs, then closed with the phase step."""
    levels = {"bias_en": 1, "vco_en": 1, "pump_en": 0, "hold": 0, "div_rst_n": 0, "out_en": 1, "track_en": 0} | band_levels(band)
    probe = f"""vdd vdd 0 {{vdd}}
{reference(1e-9, corner)}
{logic_drivers(levels, [("div_rst_n", RELEASE, 1)])}
{output_loads()}
{TOP}
{KICK}
.ic v(vctrl)={{vdd/2}} v(xtop.xlpf.mid)={{vdd/2}}"""
    ref, fb = first_edges(corner, "probe", probe, RELEASE + 30e-9, 5e-12, RELEASE)

    # Reference edges are moved to lead fb_clk by the phase step. The pump starts after the first
    # fb_clk edge has cleared the detector, so the first pulse it acts on is the step itself.
    shift = (fb - PHASE_STEP - ref) % REF_PERIOD
    pump_on = fb + 2e-9
    vectors = ["v(ref_clk)", "v(fb_clk)", "v(vctrl)", "i(vdd)"]
    body = f"""vdd vdd 0 {{vdd}}
{reference(1e-9 + shift, corner)}
{logic_drivers(levels, [("div_rst_n", RELEASE, 1), ("pump_en", pump_on, 1)])}
{output_loads()}
{TOP}
{KICK}
.ic v(vctrl)={{vdd/2}} v(xtop.xlpf.mid)={{vdd/2}}
.save {' '.join(vectors)}
{transient("loop", stop, 1 / TARGET_HZ / 50, vectors)}"""
    ngspice(corner, "loop", body)
    return corner.folder / "loop.dat"


BEHAVIOURAL = ("xvco", "xcoil", "xcml", "xdiv2", "xdiv16")


def vctrl_rc():
    """vco_core's RC between vctrl and the varactor wells, its lines taken by tag, and the wells' net."""
    lines = [line.split("$")[0].rstrip() for line in (ROOT / "spice" / "vco_core.sp").read_text().split("\n")
             if line.rstrip().endswith("$ tag:vctrl_rc")]
    if not lines:
        raise BenchError("spice/vco_core.sp: no lines tagged $ tag:vctrl_rc")
    nets = set()
    for line in lines:
        words = line.split()
        model = next((index for index, word in enumerate(words) if word.startswith("sky130_")), len(words))
        nets.update(words[1:model])
    wells = sorted(nets - {"vctrl", "vss", "vdd"})
    if len(wells) != 1:
        raise BenchError(f"spice/vco_core.sp: the vctrl_rc lines reach {wells}, one net besides vctrl and vss expected")
    return lines, wells[0]


def wells_capacitance(corner, band, vctrl):
    """Capacitance of the varactor wells: the oscillator's load on vctrl at 1 MHz less that of its own RC alone.
    Returns it with the series R and C of that RC alone.

    It is small-signal at the operating point, with the tank not swinging, so it stands for the
    wells' average over a cycle only roughly."""
    lines, _ = vctrl_rc()
    copy = [" ".join("rc_in" if word == "vctrl" else word for word in line.split()) for line in lines]
    levels = {"bias_en": 1, "vco_en": 1} | band_levels(band)
    body = f"""vdd vdd 0 {{vdd}}
vground vss 0 0
{logic_drivers(levels)}
{oscillator_top()}
xosc vctrl band0 band1 band2 band3 band4 band5 vco_en bias_en vdd vss oscillator
vvctrl vctrl 0 dc {vctrl:.6f} ac 1
{chr(10).join(copy)}
vrc rc_in 0 dc {vctrl:.6f} ac 1
.control
op
ac lin 1 1meg 1meg
let whole = imag(-i(vvctrl))
let alone = imag(-i(vrc))
let alone_re = real(-i(vrc))
echo "wells_whole = $&whole"
echo "wells_rc = $&alone"
echo "wells_rc_re = $&alone_re"
.endc"""
    values = bench.read_figures(ngspice(corner, "wells", body), ["wells_whole", "wells_rc", "wells_rc_re"])
    wells = (values["wells_whole"] - values["wells_rc"]) / (2 * math.pi * 1e6)
    if not 0 < wells < 20e-12:
        raise BenchError(f"wells: {wells * 1e12:.3g} pF is not a varactor well's capacitance")
    return wells, measure.series_rc(1e6, complex(values["wells_rc_re"], values["wells_rc"]))


def vctrl_load(wells):
    """vco_core's load on vctrl as the Verilog-A top keeps it: its RC and a capacitor for the wells.
    Returns the lines and the wells' net, which the Verilog-A oscillator reads as the varactors do."""
    lines, net = vctrl_rc()
    return "\n".join([*lines, f"cwells {net} vss {wells:.4g}"]), net


def bias_diode():
    """vco_core's own line for the NMOS diode on ibias_vco."""
    lines = [line for line in (ROOT / "spice" / "vco_core.sp").read_text().split("\n")
             if line.split()[1:4] == ["ibias_vco", "ibias_vco", "vss"]]
    if len(lines) != 1:
        raise BenchError("spice/vco_core.sp: expected one diode line NAME ibias_vco ibias_vco vss ...")
    return lines[0]


def behavioural_top(fit, load):
    """The top with the oscillator, coil, cml2cmos and dividers replaced by the Verilog-A model fitted at this corner."""
    text = (ROOT / "spice" / "domainclock.sp").read_text()
    kept, dropped = [], []
    for line in text.split("\n"):
        first = line.split()[0].lower() if line.split() else ""
        if first in BEHAVIOURAL:
            dropped.append(first)
            continue
        if first == "xout":
            line = line.replace(" clk1g6 ", " vss ", 1)
        if first == ".subckt":
            line = line.replace(" domainclock ", " domainclock_va ", 1)
        if first == ".ends":
            kept.append(f".model vcodiv vco_div f0={fit['f0']:.9g} vc0={fit['vc0']:.6g} kvco={fit['kvco']:.6g} "
                        f"kvco2={fit['kvco2']:.6g} phase0={fit['phase0']:.6g} tedge={fit['tedge']:.4g} tstep_edge=5p")
            # outdrv's clock is tied low here: its 1.6 GHz edges would set the time step of the
            # whole run, and it doesn't act on the loop. Its power comes from the transistor runs.
            kept.append(f"nvco {load[1]} clk1g6_model fb_clk vdd vss vcodiv")
            # What the model leaves out of vco_core: its load on vctrl, and the NMOS diode that
            # takes ibias_vco, as vco_core draws it.
            kept.append(load[0])
            kept.append(bias_diode())
            line = ".ends domainclock_va"
        kept.append(line)
    if sorted(dropped) != sorted(BEHAVIOURAL):
        raise BenchError(f"spice/domainclock.sp: expected the instances {', '.join(BEHAVIOURAL)}, found {', '.join(dropped)}")

    # Wire loads on nets that only the replaced blocks reached would float.
    nets = {net for line in kept if line.split() and line.split()[0].lower().startswith(("x", "n")) for net in line.split()[1:]}
    return "\n".join(line for line in kept if not (line.split() and line.split()[0].lower().startswith("cw_") and line.split()[1] not in nets))


def fit_oscillator(corner, band, states, finer=0, kept=None):
    """f0 at vdd/2, kvco and kvco2 of the band, matched to the transistor oscillator as the ten-cycle runs see it.

    The settled runs of the oscillator alone at vdd/2 and vdd/2 -+ 0.1 V give the curve's shape
    and a first guess at where it crosses 3.2 GHz. A held run of the whole top there sets the
    frequency. The band search's short runs read the amplitude before it settles and come out
    about 0.2 % slow, too far off for this. The held run starts finer levels finer, as the
    ten-cycle runs do, and hands its end state to them."""
    middle, step = corner.vdd / 2, 0.1
    kept = {} if kept is None else kept
    if "alone" not in kept:
        kept["alone"] = alone_points(corner, band, [middle - step, middle, middle + step], states)
    (low, mid, high), alone_level = kept["alone"]
    kvco = (high - low) / (2 * step)
    kvco2 = (high - 2 * mid + low) / (2 * step * step)
    rising(band, middle, kvco, kvco2, "the oscillator alone")

    anchor = middle + measure.tuning_offset(mid - TARGET_HZ, kvco, kvco2)
    inside_window(band, anchor, "the oscillator alone")
    state = states
    held, edges, rise, name, ended = held_frequency(corner, band, anchor, state(anchor), finer)
    names = [name]
    level = corner.step_levels[name]

    # The whole top can run a few MHz off the oscillator alone, which puts the lock point tens of
    # mV from the anchor, too far to reach on the settled states' slope. The held run is then made
    # again where its own offset puts 3.2 GHz, and the two held runs give the slope.
    moved = anchor + measure.tuning_offset(held - TARGET_HZ, kvco + 2 * kvco2 * (anchor - middle), kvco2)
    if abs(moved - anchor) > HELD_MOVE:
        inside_window(band, moved, "the held run")
        first, first_held = anchor, held
        anchor = moved
        held, edges, rise, name, ended = held_frequency(corner, band, anchor, state(anchor), level)
        names.append(name)
        # The slope between two held runs at different step limits would carry the limit's
        # frequency shift, so the first is made again at the second's finer level.
        if corner.step_levels[name] > level:
            level = corner.step_levels[name]
            first_held = held_frequency(corner, band, first, state(first), level)[0]
        kvco = (held - first_held) / (anchor - first) - kvco2 * (anchor + first - 2 * middle)

    # The model and the settling run start at vdd/2, so the fit is written there. A phase step
    # swings vctrl far from the lock point, and a fit that turns over inside the pump window
    # would let the loop run away there.
    offset = middle - anchor
    slope = kvco + 2 * kvco2 * (anchor - middle)
    rising(band, middle, kvco, kvco2, "the fitted oscillator")
    return {"f0": held + slope * offset + kvco2 * offset * offset, "vc0": middle, "kvco": kvco, "kvco2": kvco2,
            "phase0": 0.0, "held_vctrl": anchor, "held_hz": held, "edges": edges, "tedge": rise, "held_runs": names,
            "alone_level": alone_level, "level": level, "kvco_alone": (high - low) / (2 * step), "ended": ended}


def ten_cycle_deck(corner, band, vctrl, mid, pump_on=None, shift=0.0, state=None):
    """The ten-cycle runs' circuit: the whole top started at vctrl and C1's plate at mid, vctrl
    held there until START_HOLD, the dividers released then and the pump off until pump_on.

    The hold is a bench switch to an ideal source. It stands for the settled state a long lock
    leaves and is open for every cycle that is judged. With state the core starts from it."""
    levels = {"bias_en": 1, "vco_en": 1, "pump_en": 0, "hold": 0, "div_rst_n": 0, "out_en": 1, "track_en": 0} | band_levels(band)
    changes = [("div_rst_n", START_HOLD, 1)] + ([("pump_en", pump_on, 1)] if pump_on is not None else [])
    return f"""vdd vdd 0 {{vdd}}
{reference(1e-9 + shift, corner)}
{logic_drivers(levels, changes)}
{output_loads()}
{TOP}
{KICK if state is None else settled.start_lines(TOP_PREFIX, state, vctrl)}
.ic v(vctrl)={vctrl:.6f} v(xtop.xlpf.mid)={mid:.6f}
vstart start_level 0 {vctrl:.6f}
vstart_gate start_gate 0 pwl(0 1 {spice_time(START_HOLD - 1e-9)} 1 {spice_time(START_HOLD - 0.9e-9)} 0)
sstart vctrl start_level start_gate 0 start_switch
.model start_switch sw vt=0.5 vh=0.1 ron=50 roff=1e12"""


def held_frequency(corner, band, vctrl, state, finer=0):
    """Oscillator frequency in the ten-cycle runs' own deck, time step and options, pump off and vctrl started at vctrl.

    The run starts settled and is read over HELD_CYCLES reference cycles from where the ten-cycle
    runs start judging, checked against its start state. It also stands as their probe, since the
    first fb_clk edge comes within a nanosecond of the dividers' release and hardly depends on
    vctrl. Returns the frequency, the first ref_clk and fb_clk edges, the fb_clk rise time, the
    run's name and the state it ends in (None when its end is not regulated)."""
    name = f"held_{vctrl:.4f}".replace(".", "p")
    stop = START_HOLD + 2e-9 + (PUMP_CYCLES + HELD_CYCLES) * REF_PERIOD
    vectors = ["v(xtop.clk1g6)", "v(ref_clk)", "v(fb_clk)", "v(vctrl)", *settled.vectors(TOP_PREFIX)]
    circuit = ten_cycle_deck(corner, band, vctrl, vctrl, state=state)
    ngspice(corner, name, circuit + "\n" + transient(name, stop, TEN_CYCLE_STEP, vectors), finer)
    columns = measure.read_wrdata(corner.folder / f"{name}.dat", ["time", *vectors])
    times = columns["time"]
    ref = [edge for edge in measure.crossings(times, columns["v(ref_clk)"], corner.vdd / 2) if edge > 5e-9]
    fb = [edge for edge in measure.crossings(times, columns["v(fb_clk)"], corner.vdd / 2) if edge > START_HOLD]
    if not ref or not fb:
        raise BenchError(f"{name} saw no ref_clk edge after 5 ns or no fb_clk edge after {START_HOLD * 1e9:g} ns")
    start = fb[0] + (PUMP_CYCLES - 0.5) * REF_PERIOD
    end = start + HELD_CYCLES * REF_PERIOD
    edges = [edge for edge in measure.crossings(times, columns["v(xtop.clk1g6)"], corner.vdd / 2) if start <= edge <= end]
    if len(edges) < 15 * HELD_CYCLES:
        raise BenchError(f"{name}: {len(edges)} clk1g6 edges from {start * 1e9:g} to {end * 1e9:g} ns")
    corner.checks[name] = settled_check(name, columns, TOP_PREFIX, state, start, end, tracking(corner))
    rise = measure.rise_time(times, columns["v(fb_clk)"], corner.vdd, START_HOLD)
    level = corner.step_levels[name]
    ending = measure.average(times, columns["v(vctrl)"], times[-1] - settled.SLICE, times[-1])
    try:
        ended = settled.end_state(name, columns, TOP_PREFIX, state, ending, level)
    except settled.SettledError as error:
        corner.notes.append(str(error))
        ended = None
    return 2 * (len(edges) - 1) / (edges[-1] - edges[0]), (ref[0], fb[0]), rise, name, ended


def logic_cosim(band):
    """The Verilated logic through d_cosim, with its reset released mid-cycle and the preset band on its inputs.

    ref_clk, fb_clk and vwin's flags reach it through kit buffers, as its first cells would load
    them, and its outputs drive the blocks through kit buffers. Its status outputs end on bench nodes logic_*."""
    if not COSIM_LIBRARY.is_file():
        raise BenchError(f"{COSIM_LIBRARY} is missing: run make build")
    release = RESET_RELEASE
    preset = [f"preset{bit}" for bit in range(5, -1, -1)]
    inputs = ["rst_n", *(f"logic_{name}" for name in LOGIC_INPUTS), *preset]
    digital_in = " ".join(f"d_{name}" for name in ["rst_n", *LOGIC_INPUTS, *preset])
    digital_out = " ".join(f"q_{name}" for name in LOGIC_OUTPUTS)
    analog_out = " ".join(f"src_{name}" if name in LOGIC_DRIVES else f"logic_{name}" for name in LOGIC_OUTPUTS)
    lines = [
        "vlogic vdd_logic 0 {vdd}",
        f'.model logic d_cosim simulation="{COSIM_LIBRARY}" delay=10p',
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        f".model from_logic dac_bridge out_low=0 out_high={{vdd}} t_rise={spice_time(LOGIC_EDGE)} "
        f"t_fall={spice_time(LOGIC_EDGE)}",
        f"vrst rst_n 0 pwl(0 0 {spice_time(release)} 0 {spice_time(release + LOGIC_EDGE)} {{vdd}})",
        *(f"vpreset{bit} preset{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(6)),
        *(f"xin_{name} {name} 0 0 vdd_logic vdd_logic logic_{name} sky130_fd_sc_hd__buf_2" for name in LOGIC_INPUTS),
        f"ain [{' '.join(inputs)}] [{digital_in}] to_logic",
        f"alogic [{digital_in}] [{digital_out}] logic",
        f"aout [{digital_out}] [{analog_out}] from_logic",
        *(f"xdrv_{port} src_{port} 0 0 vdd_logic vdd_logic {port} sky130_fd_sc_hd__buf_2" for port in LOGIC_DRIVES),
    ]
    return "\n".join(lines)


def pump_circuit(pump_en, hold, load_lines):
    """Bias block, pump, filter and window comparator on vctrl, with the pump's switches off and
    what the Verilog-A top keeps of vco_core's load."""
    levels = {"bias_en": 1, "pump_en": pump_en, "hold": hold, "track_en": 0, "up": 0, "up_b": 1, "dn": 0, "dn_b": 1}
    return f"""vdd vdd 0 {{vdd}}
vground vss 0 0
{logic_drivers(levels)}
xbias bias_en ibias_cp ibias_vco vdd vss bias
{bias_diode()}
xcp up up_b dn dn_b pump_en hold ibias_cp vctrl vdd vss cp
xlpf vctrl vss lpf
xwin vctrl track_en vwin_hi vwin_lo vwin_far_hi vwin_far_lo vdd vss vwin
{load_lines}"""


def start_state(corner, load):
    """.ic lines for the state START leaves behind: bias and pump settled, pump off, vctrl and C1 held.

    The product spends 2 us in START, which the settling run can't afford. It takes the operating
    point of bias, cp, lpf and vwin with hold asserted instead, and runs a short START of its own.
    The logic's reset still holds bias_en low for the run's first nanoseconds, so the bias block
    starts again and takes about a microsecond to settle. The phase step waits for it."""
    body = f"""{pump_circuit(pump_en=0, hold=1, load_lines=load[0])}
.control
op
print all
.endc"""
    text = ngspice(corner, "start_state", body)
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            continue
        name = words[0].lower()
        if name.startswith(("xbias.", "xcp.", "xlpf.", "xwin.")) or name in ("ibias_cp", "ibias_vco"):
            lines.append(f".ic v(xtop.{name})={float(words[2]):.6g}")
        elif name == "vctrl":
            lines.append(f".ic v(vctrl)={float(words[2]):.6g}")
    if not any(line.startswith(".ic v(vctrl)=") for line in lines) or not any("xtop.xcp." in line for line in lines):
        raise BenchError("start_state: the operating point printed no vctrl or no pump node")
    return "\n".join(lines)


def settling_run(corner, band, fit, load, stop):
    """Settling run: the Verilog-A oscillator and dividers, the Verilated logic, every other block on transistors.

    A probe of the same deck finds the ref_clk edge after the logic turns the pump on. The main run
    then moves the Verilog-A oscillator's phase so that fb_clk meets that edge, and the loop
    acquires from there. Nothing before that edge depends on the oscillator's phase, because the
    pump is off until then. At STEP_AT the reference takes the phase step. Returns the data and
    the time of the reference's switch."""
    top = TOP.replace(" domainclock", " domainclock_va")
    vectors = ["v(ref_clk)", "v(fb_clk)", "v(vctrl)", "v(xtop.xlpf.mid)", "v(pump_en)", "v(logic_lock)", "v(xtop.xcp.vbn)"]
    state = start_state(corner, load)

    def deck(name, phase, length, source):
        return f"""vdd vdd 0 {{vdd}}
{behavioural_top(fit | {"phase0": phase}, load)}
{source}
{logic_cosim(band)}
{output_loads()}
{top}
{state}
.save {' '.join(vectors)}
* A tight truncation-error tolerance resolves each pump pulse, which sets the settled phase error,
* while the step may still grow to 200 ps between edges.
.options trtol=1
{transient(name, length, 200e-12, vectors)}"""

    ngspice(corner, "settle_probe", deck("settle_probe", 0.0, SETTLE_PROBE, reference(1e-9, corner)))
    columns = measure.read_wrdata(corner.folder / "settle_probe.dat", ["time", "v(ref_clk)", "v(fb_clk)", "v(pump_en)"])
    ref = measure.crossings(columns["time"], columns["v(ref_clk)"], corner.vdd / 2)
    fb = measure.crossings(columns["time"], columns["v(fb_clk)"], corner.vdd / 2)
    pump = measure.crossings(columns["time"], columns["v(pump_en)"], corner.vdd / 2)
    if not pump:
        raise BenchError(f"the logic did not raise pump_en within {SETTLE_PROBE * 1e9:g} ns")
    following = [edge for edge in ref if edge > pump[0]]
    if not following or len(fb) < 2 or fb[-1] < following[0] + REF_PERIOD / 2:
        raise BenchError("settle_probe ends before the first comparison after pump_en")
    first = following[0]
    index = min(range(len(fb)), key=lambda index: abs(fb[index] - first))
    neighbour = index - 1 if index > 0 else index + 1
    frequency = 32 / abs(fb[index] - fb[neighbour])
    phase = -(first - fb[index]) * frequency
    if STEP_AT + 50 * REF_PERIOD > stop:
        raise BenchError(f"a {stop * 1e6:g} us settling run leaves too little time after the step at {STEP_AT * 1e6:g} us")
    source, switch = stepped_reference(1e-9, corner, STEP_AT, PHASE_STEP)
    ngspice(corner, "settle", deck("settle", phase, stop, source))
    return corner.folder / "settle.dat", switch


def transistor_cycles(corner, band, vctrl, mid, edges, offset, name, state, finer=0):
    """CYCLES reference periods on transistors alone, started in lock with fb_clk late by offset.

    edges are the first ref_clk and fb_clk edges of a probe of the same deck, and the run starts
    finer levels finer, as the held run did."""
    ref, fb = edges
    shift = (fb - offset - ref) % REF_PERIOD
    # The run goes 1 ns past the window, since its printed stop time is rounded.
    first = fb + PUMP_CYCLES * REF_PERIOD - offset
    stop = first + (CYCLES - 0.5) * REF_PERIOD
    vectors = ["v(ref_clk)", "v(fb_clk)", "v(vctrl)", "v(xtop.xlpf.mid)", "i(vdd)", *settled.vectors(TOP_PREFIX)]
    body = f"""{ten_cycle_deck(corner, band, vctrl, mid, pump_on=fb + 2e-9, shift=shift, state=state)}
.save {' '.join(vectors)}
{transient(name, stop + 1e-9, TEN_CYCLE_STEP, vectors)}"""
    ngspice(corner, name, body, finer)
    names = ["time", *vectors]
    columns = measure.read_wrdata(corner.folder / f"{name}.dat", names)
    times = columns["time"]
    start = first - REF_PERIOD / 2
    ref_edges = [edge for edge in measure.crossings(times, columns["v(ref_clk)"], corner.vdd / 2) if start <= edge <= stop]
    fb_edges = [edge for edge in measure.crossings(times, columns["v(fb_clk)"], corner.vdd / 2) if start <= edge <= stop]
    moved = measure.value_at(times, columns["v(xtop.xlpf.mid)"], stop) - measure.value_at(times, columns["v(xtop.xlpf.mid)"], start)
    power = -corner.vdd * measure.average(times, columns["i(vdd)"], start, stop) * 1e3
    errors, _ = measure.edge_errors(ref_edges, fb_edges, start, stop)
    if not errors:
        raise BenchError(f"{name}: no fb_clk edge pairs with a reference edge in the judged cycles")
    check = settled_check(name, columns, TOP_PREFIX, state, start, stop, tracking(corner))
    corner.checks[name] = check
    return {"ref_edges": len(ref_edges), "fb_edges": len(fb_edges), "mid_move_mv": moved * 1e3, "power_mw": power,
            "opening_error_ps": opening_error(errors, offset) * 1e12, "swing_error_pct": check["deviation"] * 100,
            "int_moved_mv": check["moved"] * 1e3, "int_followed_mv": check["followed"] * 1e3, "errors": errors}


def tracking(corner):
    """The integrator's slope against vctrl between the settled states at vdd/2 -+ 0.1 V, with
    the vector the held and ten-cycle runs read vctrl from."""
    return corner.int_per_vctrl, "v(vctrl)"


def ten_cycle_start(ended, vctrl, states):
    """The state the ten-cycle runs start from: the held run's end state when it ended regulated
    within STATE_REUSE of vctrl, or else states(vctrl)."""
    if ended is not None and abs(ended.vctrl - vctrl) <= STATE_REUSE:
        return ended
    return states(vctrl)


def opening_error(errors, offset):
    """The first judged edge's error against the error the run was started at."""
    if not errors:
        raise BenchError("no judged edge")
    return errors[0] - offset



def pump_and_filter(corner, vctrl):
    """The pump's up, down and idle currents into vctrl held at vctrl (cp with its own bias block,
    switches held), and the filter's R1, C1 and C2 as vctrl sees them in the settling run (pump
    and vwin included), from two AC points. vco_core's RC and wells are left out, because the
    model has them as a branch of their own."""
    body = f"""{pump_circuit(pump_en=1, hold=0, load_lines="")}
vvctrl vctrl 0 dc {vctrl:.6f} ac 1
.control
op
let idle = i(vvctrl)
echo "pump_idle = $&idle"
alter vsrc_up dc = {corner.vdd}
alter vsrc_up_b dc = 0
op
let up = i(vvctrl)
echo "pump_up = $&up"
alter vsrc_up dc = 0
alter vsrc_up_b dc = {corner.vdd}
alter vsrc_dn dc = {corner.vdd}
alter vsrc_dn_b dc = 0
op
let down = i(vvctrl)
echo "pump_down = $&down"
alter vsrc_dn dc = 0
alter vsrc_dn_b dc = {corner.vdd}
ac lin 1 {FILTER_LOW:g} {FILTER_LOW:g}
let low_re = real(-i(vvctrl))
let low_im = imag(-i(vvctrl))
echo "filter_low_re = $&low_re"
echo "filter_low_im = $&low_im"
ac lin 1 {FILTER_MIDDLE:g} {FILTER_MIDDLE:g}
let mid_re = real(-i(vvctrl))
let mid_im = imag(-i(vvctrl))
echo "filter_mid_re = $&mid_re"
echo "filter_mid_im = $&mid_im"
.endc"""
    values = bench.read_figures(ngspice(corner, "pump_filter", body), ["pump_idle", "pump_up", "pump_down", "filter_low_re",
                                                               "filter_low_im", "filter_mid_re", "filter_mid_im"])
    # i(vvctrl) is the current the pump drives into vctrl.
    up = values["pump_up"] - values["pump_idle"]
    down = values["pump_idle"] - values["pump_down"]
    if not (20e-6 < up < 2e-3 and 20e-6 < down < 2e-3):
        raise BenchError(f"pump currents {up * 1e6:.1f} and {down * 1e6:.1f} uA: the bias block did not start")
    r1, c1, c2 = measure.loop_filter((FILTER_LOW, complex(values["filter_low_re"], values["filter_low_im"])),
                                     (FILTER_MIDDLE, complex(values["filter_mid_re"], values["filter_mid_im"])))
    return {"icp_up_a": up, "icp_dn_a": down, "icp_leak_a": values["pump_idle"], "r1_ohm": r1, "c1_f": c1, "c2_f": c2}


def reset_width(corner, vctrl):
    """Width of the pfd's reset pulse, both inputs clocked by one edge, loaded by the pump."""
    levels = {"bias_en": 1, "pump_en": 1, "hold": 0}
    body = f"""vdd vdd 0 {{vdd}}
vground vss 0 0
{logic_drivers(levels)}
vclock clock 0 pulse(0 {{vdd}} 2n {spice_time(LOGIC_EDGE)} {spice_time(LOGIC_EDGE)} 5n 10n)
xref_drv clock 0 0 vdd_logic vdd_logic ref_clk sky130_fd_sc_hd__buf_2
xfb_drv clock 0 0 vdd_logic vdd_logic fb_clk sky130_fd_sc_hd__buf_2
xpfd ref_clk fb_clk up up_b dn dn_b vdd vss pfd
xbias bias_en ibias_cp ibias_vco vdd vss bias
{bias_diode()}
xcp up up_b dn dn_b pump_en hold ibias_cp vctrl vdd vss cp
vvctrl vctrl 0 {vctrl:.6f}
{transient("reset_width", 8e-9, 2e-12, ["v(up)", "v(dn)"])}"""
    ngspice(corner, "reset_width", body)
    columns = measure.read_wrdata(corner.folder / "reset_width.dat", ["time", "v(up)", "v(dn)"])
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = measure.crossings(columns["time"], columns[name], corner.vdd / 2)
        falls = measure.crossings(columns["time"], columns[name], corner.vdd / 2, rising=False)
        after = [fall for fall in falls if rises and fall > rises[0]]
        if not rises or not after:
            raise BenchError(f"reset_width: no {name} pulse after the clock edge")
        widths.append(after[0] - rises[0])
    return sum(widths) / 2


def model_step(corner, fit, parts, vc0, cycles):
    """The C++ model's answer to the same phase step, from a parameter file of this corner's figures."""
    if not MODEL_STEP.is_file():
        raise BenchError(f"{MODEL_STEP} is missing: run make build")
    offset = vc0 - fit["vc0"]
    values = {"fref_hz": 1 / REF_PERIOD, "n_div": 32, **{key: parts[key] for key in (
                  "icp_up_a", "icp_dn_a", "icp_leak_a", "r1_ohm", "c1_f", "c2_f", "wells_r_ohm", "wells_c_f")},
              "vdd_v": corner.vdd, "f0_hz": fit["f0"] + fit["kvco"] * offset + fit["kvco2"] * offset * offset,
              "vc0_v": vc0, "kvco_hz_v": fit["kvco"] + 2 * fit["kvco2"] * offset, "kvco2_hz_v2": fit["kvco2"],
              "pfd_reset_s": parts["pfd_reset_s"], "div_delay_s": VA_DIVIDER_DELAY,
              "vctrl_min_v": VCTRL_MIN, "vctrl_max_v": VCTRL_MAX}
    params = corner.folder / "model.params"
    params.write_text(f"# loop model at {corner.name}, written by benches/loop.py from this corner's runs\n" +
                      "".join(f"{key} = {value:.9g}\n" for key, value in values.items()))
    trace = corner.folder / "model_trace.txt"
    done = subprocess.run([str(MODEL_STEP), str(params), "--phase-step-ps", f"{PHASE_STEP * 1e12:g}", "--cycles",
                           str(cycles), "--trace", str(trace)], capture_output=True, text=True)
    (corner.folder / "model_step.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"build/model/step failed: {(done.stderr or done.stdout).strip()[:200]}")
    rows = []
    for number, line in enumerate(trace.read_text().split("\n"), 1):
        if line.strip() and not line.startswith("#"):
            try:
                rows.append([float(word) for word in line.split()])
            except ValueError:
                raise BenchError(f"{trace} line {number}: not a number") from None
            if len(rows[-1]) != 3:
                raise BenchError(f"{trace} line {number}: {len(rows[-1])} fields, 3 expected")
    return [row[1] * 1e-12 for row in rows]


def split_attempt(corner, band, stop, finer, lines, states, kept):
    """One pass of the split runs with the held and ten-cycle runs started finer levels finer,
    and every short transistor run started from states(vctrl). Its printed lines go to lines. Runs that
    a finer step does not void (the oscillator alone, the wells) are kept in kept for the next
    pass. Returns the figures, the finest level that the held and ten-cycle runs reached, and the fit."""
    fit = fit_oscillator(corner, band, states, finer, kept)
    for key in ("f0", "kvco", "kvco2"):
        lines.append(f"fit_{key} = {fit[key]:.6g}")
    lines.append(f"held_vctrl_v = {fit['held_vctrl']:.6g}")
    lines.append(f"held_ghz = {fit['held_hz'] / 1e9:.7g}")
    lines.append(f"fb_rise_ps = {fit['tedge'] * 1e12:.4g}")
    lines.append(f"alone_step_level = {fit['alone_level']}")
    lines.append(f"int_per_vctrl = {corner.int_per_vctrl:.4g}")
    if "wells" not in kept:
        kept["wells"] = wells_capacitance(corner, band, fit["held_vctrl"])
    wells, (rc_ohm, rc_f) = kept["wells"]
    lines.append(f"wells_pf = {wells * 1e12:.4g}")
    load = vctrl_load(wells)
    data, switch = settling_run(corner, band, fit, load, stop)
    names = ["time", "v(ref_clk)", "v(fb_clk)", "v(vctrl)", "v(xtop.xlpf.mid)", "v(logic_lock)", "v(xtop.xcp.vbn)"]
    columns = measure.read_wrdata(data, names)
    times = columns["time"]
    ref = measure.crossings(times, columns["v(ref_clk)"], corner.vdd / 2)
    fb = measure.crossings(times, columns["v(fb_clk)"], corner.vdd / 2)
    step_edge = next((edge for edge in ref if edge > switch), None)
    if step_edge is None:
        raise BenchError("the settling run has no reference edge after the step")

    # Lock is judged over the cycles before the step. After it the loop's zero, near 200 kHz,
    # leaves a tail of tens of ps that takes microseconds to die away.
    acquired = [edge for edge in ref if edge < step_edge - REF_PERIOD / 2]
    settle = measure.lock_figures(acquired, [edge for edge in fb if edge < acquired[-1] + REF_PERIOD / 2], times,
                                  columns["v(vctrl)"])
    logic = measure.held_flag(times, columns["v(logic_lock)"], corner.vdd / 2)

    # The ten-cycle runs start from the quiet point just before the last reference edge ahead of
    # the step, not from inside a pump pulse.
    quiet = acquired[-1] - 1e-9
    vctrl = measure.value_at(times, columns["v(vctrl)"], quiet)
    mid = measure.value_at(times, columns["v(xtop.xlpf.mid)"], quiet)

    # Phase step, transistors against the model. The transistor loop's answer is taken from its
    # own settled error before the step, which the model, free of charge injection, doesn't share.
    before, slips = measure.edge_errors(ref, fb, step_edge - (STEP_REFERENCE_CYCLES + 0.25) * REF_PERIOD,
                                        step_edge - 0.75 * REF_PERIOD)
    if slips or len(before) != STEP_REFERENCE_CYCLES:
        raise BenchError(f"{len(before)} cycles paired before the step, {STEP_REFERENCE_CYCLES} expected")
    offset = sum(before) / len(before)
    errors, slips = measure.edge_errors(ref, fb, step_edge - REF_PERIOD / 4, ref[-1])
    if slips:
        raise BenchError(f"the settling run gained or lost {slips} fb_clk edges after the step")
    response = [error - offset for error in errors]
    parts = pump_and_filter(corner, vctrl)
    parts["pfd_reset_s"] = reset_width(corner, vctrl)
    # The model's oscillator reads the wells behind vco_core's RC, with the wells beside its MIM.
    parts |= {"wells_r_ohm": rc_ohm, "wells_c_f": rc_f + wells}
    # C1 holds nearly all of the charge, so its plate is where the model starts.
    start = measure.value_at(times, columns["v(xtop.xlpf.mid)"], step_edge - 1e-9)
    model = model_step(corner, fit, parts, start, len(errors))
    write_trace(corner, step_edge, response, model)

    for name, value in settle.items():
        lines.append(f"settle_{name} = {value:.6g}")
    lines.append(f"settle_vctrl_v = {vctrl:.6g}")
    lines.append(f"logic_lock = {logic['held']}")
    if logic["rose"] is not None:
        lines.append(f"logic_lock_us = {logic['rose'] * 1e6:.6g}")
    for key in ("icp_up_a", "icp_dn_a", "icp_leak_a", "r1_ohm", "c1_f", "c2_f", "wells_r_ohm", "wells_c_f",
                "pfd_reset_s"):
        lines.append(f"model_{key} = {parts[key]:.6g}")
    lines.append(f"step_us = {step_edge * 1e6:.6g}")
    lines.append(f"step_offset_ps = {offset * 1e12:.6g}")
    lines.append(f"step_start_error_ps = {response[0] * 1e12:.6g}")
    lines.append(f"step_vbn_v = {measure.value_at(times, columns['v(xtop.xcp.vbn)'], step_edge):.6g}")
    lines.append(f"end_vbn_v = {measure.value_at(times, columns['v(xtop.xcp.vbn)'], times[-1]):.6g}")
    lines.append(f"step_error_pct = {measure.step_error_pct(response, model, PHASE_STEP):.6g}")

    # fb_clk late by 50 ps against the settled offset must pump up more than early by 50 ps.
    error = settle["phase_error_ps"] * 1e-12
    start = ten_cycle_start(fit["ended"], vctrl, states)
    lines.append(f"ten_cycle_start_vctrl_v = {start.vctrl:.6g}")
    lines.append(f"ten_cycle_start_from_held = {int(start is fit['ended'])}")
    lead = transistor_cycles(corner, band, vctrl, mid, fit["edges"], error + 50e-12, "cycles_lead", start, fit["level"])
    lag = transistor_cycles(corner, band, vctrl, mid, fit["edges"], error - 50e-12, "cycles_lag", start, fit["level"])
    for prefix, figures in (("cycles_lead", lead), ("cycles_lag", lag)):
        for name, value in figures.items():
            if name != "errors":
                lines.append(f"{prefix}_{name} = {value:.6g}")
        lines.append(f"{prefix}_first_error_ps = {figures['errors'][0] * 1e12:.6g}")
        lines.append(f"{prefix}_last_error_ps = {figures['errors'][-1] * 1e12:.6g}")
    counted = all(figures["fb_edges"] == CYCLES and figures["ref_edges"] == CYCLES for figures in (lead, lag))
    # The two runs share any frequency error of the fit, so their difference is the pump's answer
    # to the 100 ps between them.
    correction = lead["mid_move_mv"] - lag["mid_move_mv"]
    lines.append(f"correction_mv = {correction:.6g}")
    signed = correction > 0
    # Ten cycles take back only about half of a 50 ps error, so the runs are not asked to reach
    # zero. The drift they share is the fit's frequency error and must stay small.
    drift = measure.shared_drift(lead["errors"], lag["errors"])
    lines.append(f"shared_drift_ps_per_cycle = {drift * 1e12:.6g}")
    steady = abs(drift) < DRIFT_LIMIT
    opened = all(abs(figures["opening_error_ps"]) <= OPENING_LIMIT * 1e12 for figures in (lead, lag))
    for name in fit["held_runs"]:
        check = corner.checks[name]
        lines.append(f"{name}_swing_error_pct = {check['deviation'] * 100:.4g}")
        lines.append(f"{name}_int_moved_mv = {check['moved'] * 1e3:.4g}")
    # Both held runs count, since the slope comes from the two of them.
    levels = [corner.step_levels[name] for name in (*fit["held_runs"], "cycles_lead", "cycles_lag")]
    locked = bool(settle["locked"]) and counted and signed and steady and opened
    return {"locked": int(locked), "phase_error_ps": settle["phase_error_ps"],
            "power_mw": (lead["power_mw"] + lag["power_mw"]) / 2}, levels, fit


def split_runs(corner, band, stop):
    """The split runs, made again from the fit on at the finest step limit reached when the held
    runs and the ten-cycle runs end at different limits.

    A 20 % finer step limit moves the simulated tank by a few hundredths of a percent, which the
    ten cycles would read as drift, so the runs must share one. The varactor model's overflow
    sends a run to a finer step, and the count of levels is bounded by spicerun.RETRIES. The
    ten-cycle runs start at the held runs' level, so a pass is made again only when one of them
    overflows further."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    state = settled_state(corner, band, corner.vdd / 2)
    corner.states = {corner.vdd / 2: state}

    def states(vctrl):
        return state_at(corner, band, vctrl)

    for name, value in settled.figures(state, "settled"):
        print(f"{name} = {value:.6g}")
    print(f"settled_int_allowed_mv = {state.allowed_move() * 1e3:.4g}")
    finer, kept, passes = 0, {}, 0
    while True:
        lines = []
        figures, levels, fit = split_attempt(corner, band, stop, finer, lines, states, kept)
        passes += 1
        finer = max(levels)
        if min(levels) == finer:
            break
    for line in lines:
        print(line)
    print(f"ten_cycle_step_level = {finer}")
    print(f"split_passes = {passes}")
    print(f"settled_states = {len(corner.states)}")
    for note in corner.notes:
        print(f"loop: {note}", file=sys.stderr)
    # loopgain's and the model bench's own Kvco measurements, at this band and from this state
    kvcos = {"loop": fit["kvco"], "loopgain": loopgain_kvco(corner, band, states), "model": model_kvco(corner, band, states)}
    difference = kvco_difference(kvcos)
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["run_minutes"] = (ended.ru_utime + ended.ru_stime - started.ru_utime - started.ru_stime) / 60
    figures["kvco_lock_mhz_v"] = kvcos["loop"] / 1e6
    figures["loopgain_kvco_lock_mhz_v"] = kvcos["loopgain"] / 1e6
    figures["model_kvco_lock_mhz_v"] = kvcos["model"] / 1e6
    figures["kvco_difference_pct"] = difference * 100
    if difference > KVCO_AGREEMENT:
        corner.problem = (f"Kvco at band {band}: fit {kvcos['loop'] / 1e6:.2f}, loopgain {kvcos['loopgain'] / 1e6:.2f}, "
                          f"model bench {kvcos['model'] / 1e6:.2f} MHz/V differ by {difference:.1%}, "
                          f"{KVCO_AGREEMENT:.0%} allowed")
    return figures


def kvco_difference(kvcos):
    """Largest difference between any two of the Kvco values, as a share of the smaller."""
    values = list(kvcos.values())
    if len(values) < 2 or any(not value > 0 for value in values):
        raise BenchError(f"Kvco values {values}: two or more rising ones are needed")
    return max(values) / min(values) - 1


def loopgain_kvco(corner, band, states):
    import loopgain
    return loopgain.lock_kvco(corner, band, states, name="loopgain_kvco")["kvco_hz_v"]


def model_kvco(corner, band, states):
    import model
    return model.lock_kvco(model.Corner(), band, states, name="model_kvco")["kvco_hz_v"]


def judge(corner, data):
    names = ["time", "v(ref_clk)", "v(fb_clk)", "v(vctrl)", "i(vdd)"]
    columns = measure.read_wrdata(data, names)
    times = columns["time"]
    ref = measure.crossings(times, columns["v(ref_clk)"], corner.vdd / 2)
    fb = measure.crossings(times, columns["v(fb_clk)"], corner.vdd / 2)
    figures = measure.lock_figures(ref, fb, times, columns["v(vctrl)"])
    start, stop = ref[-51], ref[-1]
    figures["power_mw"] = -corner.vdd * measure.average(times, columns["i(vdd)"], start, stop) * 1e3
    figures["vctrl_final_v"] = measure.value_at(times, columns["v(vctrl)"], stop)
    write_whole_trace(corner, times, ref, fb, columns["v(vctrl)"])
    return figures


def write_whole_trace(corner, times, ref, fb, vctrl):
    """Phase error and vctrl a reference cycle of a whole-transistor run."""
    rows = ["# time_us phase_error_ps vctrl_v"]
    for edge in ref:
        near = [value for value in fb if abs(value - edge) < REF_PERIOD / 2]
        if near:
            rows.append(f"{edge * 1e6:.5f} {(near[0] - edge) * 1e12:.2f} {measure.value_at(times, vctrl, edge):.5f}")
    (corner.folder / "whole_trace.txt").write_text("\n".join(rows) + "\n")


def write_trace(corner, step_edge, errors, model):
    """Transistor and model phase error a reference cycle from the step, for the lock-transient plot."""
    rows = ["# time_us transistor_error_ps model_error_ps"]
    for index, (error, predicted) in enumerate(zip(errors, model)):
        rows.append(f"{index * REF_PERIOD * 1e6:.5f} {error * 1e12:.2f} {predicted * 1e12:.2f}")
    (corner.folder / "lock_trace.txt").write_text("\n".join(rows) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop-us", type=float, default=4.5, help="length of the closed-loop run")
    parser.add_argument("--timing-only", action="store_true",
                        help="whole mode: time a short run and print its phase errors, without the lock judgement")
    parser.add_argument("--mode", choices=("whole", "split"), default="whole",
                        help="whole: every block on transistors; split: settling run with the Verilog-A model, then ten cycles on transistors")
    arguments = parser.parse_args()
    begun = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner = Corner()
    corner.receiver = receiver_state(corner)
    band, table = pick_band(corner)
    for trial in sorted(table):
        print(f"f_band{trial:02d}_ghz = {table[trial] / 1e9:.5f}")
    print(f"band = {band}")

    started = time.time()
    if arguments.mode == "whole" and arguments.timing_only:
        data = whole_loop(corner, band, arguments.stop_us * 1e-6)
        columns = measure.read_wrdata(data, ["time", "v(ref_clk)", "v(fb_clk)", "v(vctrl)"])
        times = columns["time"]
        ref = measure.crossings(times, columns["v(ref_clk)"], corner.vdd / 2)
        fb = measure.crossings(times, columns["v(fb_clk)"], corner.vdd / 2)
        write_whole_trace(corner, times, ref, fb, columns["v(vctrl)"])
        minutes = corner.cpu_minutes["loop"]
        figures = {"run_minutes": minutes, "minutes_per_us": minutes / arguments.stop_us,
                   "whole_3us_minutes": 3 * minutes / arguments.stop_us}
    elif arguments.mode == "whole":
        figures = judge(corner, whole_loop(corner, band, arguments.stop_us * 1e-6))
        figures["run_minutes"] = corner.cpu_minutes["loop"]
    else:
        figures = split_runs(corner, band, arguments.stop_us * 1e-6)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"varactor_retries = {corner.varactor_retries}")
    print(f"wall_minutes = {(time.time() - started) / 60:.3f}")
    for name, minutes in corner.cpu_minutes.items():
        print(f"cpu_{name}_minutes = {minutes:.4g}")
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(ended.ru_utime + ended.ru_stime - begun.ru_utime - begun.ru_stime) / 60:.4g}")
    if corner.problem:
        raise BenchError(corner.problem)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
