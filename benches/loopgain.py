#!/usr/bin/env python3
"""Loop gain of domainclock at one corner, from block runs on transistors and the C++ model."""

import functools
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import measure  # noqa: E402
import settled  # noqa: E402
from bench import BenchError, Corner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "loopgain"
TARGET_HZ = 3.2e9
FREF_HZ = 100e6
N_DIV = 32
BANDS = 64
WINDOW_MARGIN = 0.40
KVCO_STEP = 0.1
COARSE_STOP = 20e-9
FINE_STOP = 32e-9
OSC_STEP = 5e-12
COARSE_BANDS = (8, 28, 48)
# A frequency that still moves by more than this between the last two 6 ns windows of a run
# has not settled. The coarse runs only pick the band.
COARSE_SETTLE = 3e-3
FINE_SETTLE = 2e-4


ngspice = functools.partial(bench.ngspice, spiceinit=bench.SPICEINIT)


def top_lines():
    """Lines of the top with continuations joined."""
    return (ROOT / "spice" / "domainclock.sp").read_text().replace("\n+", " ").split("\n")


def cut_top(name, ports, instances):
    """A subcircuit of the top's instances named, with the top's wire loads on their nets."""
    kept, nets, found = [], set(), []
    for line in top_lines():
        words = line.split()
        if words and words[0].lower() in instances:
            found.append(words[0].lower())
            nets.update(words[1:-1])
            kept.append(line)
    if sorted(found) != sorted(instances):
        raise BenchError(f"spice/domainclock.sp: expected the instances {', '.join(instances)}, found {', '.join(found)}")
    loads = [line for line in top_lines() if line.split() and line.split()[0].lower().startswith("cw_")
             and line.split()[1] in nets]
    return "\n".join([f".subckt {name} {ports}", *kept, *loads, f".ends {name}"])


OSCILLATOR = ("xbias", "xvco", "xcoil", "xcml", "xdiv2")
OSCILLATOR_PORTS = "vctrl vco_en bias_en band0 band1 band2 band3 band4 band5 vdd vss"


def logic_levels():
    """Sources of the logic levels, and shared static levels through kit buffers."""
    return """vlogic vdd_logic 0 {vdd}
vone src_one 0 {vdd}
vzero src_zero 0 0
vrst src_rst 0 pwl(0 0 2n 0 2.1n {vdd})
xone src_one 0 0 vdd_logic vdd_logic one sky130_fd_sc_hd__buf_2
xzero src_zero 0 0 vdd_logic vdd_logic zero sky130_fd_sc_hd__buf_2"""


def oscillator_logic(index, band, divided):
    """A kit buffer for each logic input of one oscillator.

    Every oscillator has its own drivers, because a shared band line would couple the tanks
    through the bank switches' gate-drain capacitance."""
    levels = {"vco_en": 1, "bias_en": 1} | {f"band{bit}": (band >> bit) & 1 for bit in range(6)}
    lines = [f"xl{index}_{port} src_{'one' if level else 'zero'} 0 0 vdd_logic vdd_logic {port}_{index} sky130_fd_sc_hd__buf_2"
             for port, level in levels.items()]
    if divided:
        lines.append(f"xl{index}_rst src_rst 0 0 vdd_logic vdd_logic rst_{index} sky130_fd_sc_hd__buf_2")
    nets = " ".join(f"{port}_{index}" for port in levels)
    return "\n".join(lines), nets


def oscillator_transient(corner, name, cases, stop, starts=None, extra=(), finer=0):
    """Oscillators of the top with their real bias and loads in one transient, one a case (band, vctrl, divided).

    A divided case also runs div16, whose fb_clk drives a flop as the pfd's does. starts maps a
    case's index to the kick and .ic lines it starts from, in place of the kick from the operating
    point, and extra names more vectors to write. The run starts finer step levels finer.
    Returns the vectors and the columns."""
    starts = starts or {}
    lines = ["vdd vdd 0 {vdd}", logic_levels(), cut_top("oscillator", OSCILLATOR_PORTS, OSCILLATOR),
             cut_top("oscillator_divided", OSCILLATOR_PORTS + " div_rst_n fb_clk", OSCILLATOR + ("xdiv16",))]
    vectors = []
    for index, (band, vctrl, divided) in enumerate(cases):
        drivers, nets = oscillator_logic(index, band, divided)
        # vctrl is held through 1 kohm and 1 pF, as the oscillator bench holds it. Held by the
        # source alone, Newton steps at ss_hot and at ss, -40 C drove a varactor's charge
        # equation past the range of cosh and the run stopped.
        lines += [drivers, f"vhold{index} hold{index} 0 {vctrl:.6f}", f"rhold{index} hold{index} vctrl{index} 1k",
                  f"chold{index} vctrl{index} 0 1p",
                  # A short current pulse across the tank starts it. An .ic on the tank would
                  # fight the coil's DC short.
                  starts.get(index, f"ikick{index} xosc{index}.tank_n xosc{index}.tank_p pulse(0 2m 0.1n 20p 20p 100p 1)")]
        if divided:
            lines += [f"xosc{index} vctrl{index} {nets} vdd 0 rst_{index} fb{index} oscillator_divided",
                      f"xfb{index} fb{index} one one 0 0 vdd_logic vdd_logic fbq{index} sky130_fd_sc_hd__dfrtp_1"]
        else:
            lines.append(f"xosc{index} vctrl{index} {nets} vdd 0 oscillator")
        vectors += [f"v(xosc{index}.tank_p)", f"v(xosc{index}.tank_n)"]
    timed = [index for index, case in enumerate(cases) if case[2]]
    if timed:
        vectors += [f"v(xosc{timed[0]}.clk3g2)", f"v(xosc{timed[0]}.clk1g6)", f"v(fb{timed[0]})"]
    vectors += [vector for vector in extra if vector not in vectors]
    lines += [f".save {' '.join(vectors)}",
              f".tran 5p {stop * 1e9:g}n 0 {OSC_STEP * 1e12:.4g}p",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {name}.dat {' '.join(vectors)}",
              ".endc"]
    ngspice(corner, name, "\n".join(lines), finer=finer)
    return vectors, measure.read_wrdata(corner.folder / f"{name}.dat", ["time", *vectors])


def oscillator_runs(corner, name, cases, stop, settle):
    """Oscillators of the top in one transient, one a case (band, vctrl, divided), each started
    from the operating point. Returns the settled frequency of each case and the divider chain's
    delay of the first divided case."""
    vectors, columns = oscillator_transient(corner, name, cases, stop)
    times = columns["time"]
    timed = [index for index, case in enumerate(cases) if case[2]]
    frequencies, tanks = [], []
    for index, case in enumerate(cases):
        tank = [p - n for p, n in zip(columns[f"v(xosc{index}.tank_p)"], columns[f"v(xosc{index}.tank_n)"])]
        tanks.append(measure.crossings(times, tank, 0.0))
        frequency, drift = settled_frequency(tanks[-1], stop - 12e-9, stop - 6e-9, stop)
        if abs(drift) > settle:
            raise BenchError(f"{name}: band {case[0]} at {case[1]:.3f} V still moved {drift * 1e6:.0f} ppm "
                             f"between its last two windows")
        frequencies.append(frequency)
    if not timed:
        return frequencies, {}
    first = timed[0]
    half = corner.vdd / 2
    delays = divider_delay(tanks[first], measure.crossings(times, columns[f"v(xosc{first}.clk3g2)"], half),
                           measure.crossings(times, columns[f"v(xosc{first}.clk1g6)"], half),
                           measure.crossings(times, columns[f"v(fb{first})"], half), stop - 12e-9)
    return frequencies, delays


def settled_state(corner, band, vctrl, start=None, name="settled", first=settled.NEARBY, finer=0):
    """The band's settled amplitude state at vctrl, from one oscillator of oscillator_transient,
    started from start (a settled state at another vctrl, or one at this vctrl from another
    bench) where given, and finer step levels finer."""
    prefix = "xosc0.xvco"
    label = f"{name}_{vctrl:.3f}".replace(".", "p")

    def run(attempt, stop, lines, level):
        run_name = f"{label}_{attempt}"
        columns = oscillator_transient(corner, run_name, [(band, vctrl, False)], stop,
                                       {0: lines.replace("ikick ", "ikick0 ", 1)}, settled.vectors(prefix), level)[1]
        return columns, corner.step_levels[run_name]

    try:
        if start is None:
            return settled.settle(run, prefix, band, vctrl, finer=finer)
        return settled.settle(run, prefix, band, vctrl, first, start=start, finer=finer)
    except settled.SettledError as error:
        raise BenchError(f"{name}: {error}") from None


def lock_kvco(corner, band, starts=None, name="settled"):
    """f0 at vdd/2, Kvco and its curvature at the band, from settled runs at vdd/2 and
    vdd/2 -+ KVCO_STEP (settled.lock_tuning); starts(vctrl) gives another bench's states."""
    def make(vctrl, start, again, first, finer):
        return settled_state(corner, band, vctrl, start, f"{name}_again" if again else name, first, finer)

    try:
        return settled.lock_tuning(make, corner.vdd / 2, KVCO_STEP, starts)
    except settled.SettledError as error:
        raise BenchError(f"{name}: {error}") from None


def settled_frequency(edges, first, middle, last):
    """Frequency over [middle, last] from rising edges, and its relative change from [first, middle]."""
    def over(start, stop):
        inside = [edge for edge in edges if start <= edge <= stop]
        if len(inside) < 3:
            raise measure.MeasureError(f"{len(inside)} edges from {start * 1e9:g} to {stop * 1e9:g} ns: the oscillator did not run")
        return (len(inside) - 1) / (inside[-1] - inside[0])

    early, late = over(first, middle), over(middle, last)
    return late, (late - early) / late


def divider_delay(tank_edges, fast_edges, clock_edges, fb_edges, after):
    """Delay from the oscillator's rising edge to the first fb_clk rising edge after `after`.

    Each stage is timed from the last rising edge of its own input before its output edge,
    because the whole chain takes more than one oscillator period: cml2cmos from the tank to
    clk3g2, div2 from clk3g2 to clk1g6, and div16 from clk1g6 to fb_clk."""
    fb = [edge for edge in fb_edges if edge > after]
    if not fb:
        raise measure.MeasureError("no fb_clk edge: div16 did not run")
    chain = [fb[0]]
    for edges, name in ((clock_edges, "clk1g6"), (fast_edges, "clk3g2"), (tank_edges, "oscillator")):
        before = [edge for edge in edges if edge < chain[-1]]
        if not before:
            raise measure.MeasureError(f"no {name} edge before the stage it drives")
        chain.append(before[-1])
    return {"div16_delay_ps": (chain[0] - chain[1]) * 1e12, "div2_delay_ps": (chain[1] - chain[2]) * 1e12,
            "cml2cmos_delay_ps": (chain[2] - chain[3]) * 1e12, "div_delay_ps": (chain[0] - chain[3]) * 1e12}


def estimate_band(table, target=TARGET_HZ):
    """Code, not rounded, at which the band frequency would equal target, from a few measured bands.

    1/f^2 is close to linear in the code of a binary-weighted bank, so a quadratic through
    the measured points in 1/f^2 is solved for the target."""
    if len(table) < 3:
        raise measure.MeasureError("three or more measured bands are needed")
    points = sorted(table.items())
    if any(later[1] >= earlier[1] for earlier, later in zip(points, points[1:])):
        raise measure.MeasureError("the measured bands do not fall in frequency with the code: "
                                   + ", ".join(f"{band}: {frequency / 1e9:.4f} GHz" for band, frequency in points))
    goal = 1 / target ** 2
    bands = [band for band, _ in points]
    values = [1 / frequency ** 2 for _, frequency in points]

    def estimate(band):
        # Lagrange form through every point
        total = 0.0
        for i, (xi, yi) in enumerate(zip(bands, values)):
            term = yi
            for j, xj in enumerate(bands):
                if j != i:
                    term *= (band - xj) / (xi - xj)
            total += term
        return total

    low, high = 0.0, float(BANDS - 1)
    if not estimate(low) <= goal <= estimate(high):
        raise measure.MeasureError(f"{target / 1e9:g} GHz lies outside the bands' range")
    for _ in range(60):
        middle = (low + high) / 2
        if estimate(middle) < goal:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def pump_figures(volts, up, down, middle):
    """Pump currents at middle, and the worst mismatch over the sweep as a share of their mean.

    up and down are the magnitudes into and out of vctrl at each swept voltage."""
    if not (len(volts) == len(up) == len(down)) or len(volts) < 2:
        raise measure.MeasureError("the pump sweeps need the same two or more voltages")
    if any(value <= 0 for value in up + down):
        raise measure.MeasureError("a pump current is zero or flows the wrong way")
    worst = max(abs(a - b) / ((a + b) / 2) for a, b in zip(up, down))
    return {"icp_up_a": measure.value_at(volts, up, middle), "icp_dn_a": measure.value_at(volts, down, middle),
            "mismatch": worst}


def filter_fit(frequencies, admittances):
    """R1, C1 and C2 of a series R1-C1 branch in parallel with C2, from the admittance over frequency.

    The series branch's conductance G and susceptance X obey G/X = w R1 C1, so the total
    susceptance B = w C2 + G/(w R1 C1) is linear in C2 and 1/(R1 C1). Both come from least
    squares over the points, each weighted by 1/B, and C1 from the series branch."""
    if len(frequencies) != len(admittances) or len(frequencies) < 3:
        raise measure.MeasureError("the filter fit needs three or more points")
    rows = []
    for frequency, admittance in zip(frequencies, admittances):
        w = 2 * 3.141592653589793 * frequency
        g, b = admittance.real, admittance.imag
        if b <= 0 or g < 0:
            raise measure.MeasureError(f"the filter is not capacitive at {frequency:g} Hz")
        rows.append((w / b, g / w / b, 1.0, w, g))
    saa = sum(a * a for a, _, _, _, _ in rows)
    sab = sum(a * c for a, c, _, _, _ in rows)
    sbb = sum(c * c for _, c, _, _, _ in rows)
    sa1 = sum(a for a, _, _, _, _ in rows)
    sb1 = sum(c for _, c, _, _, _ in rows)
    determinant = saa * sbb - sab * sab
    if determinant <= 0:
        raise measure.MeasureError("the filter's points do not fix C2 and R1 C1")
    c2 = (sa1 * sbb - sb1 * sab) / determinant
    inverse_tau = (saa * sb1 - sab * sa1) / determinant
    if c2 <= 0 or inverse_tau <= 0:
        raise measure.MeasureError("the filter fit gave a negative value")
    tau = 1 / inverse_tau
    c1_values = [g * (1 + (w * tau) ** 2) / (w * w * tau) for _, _, _, w, g in rows if g > 0]
    if not c1_values:
        raise measure.MeasureError("the filter shows no loss at any point")
    c1 = sum(c1_values) / len(c1_values)
    return {"r1_ohm": tau / c1, "c1_f": c1, "c2_f": c2}


def pulse_width(times, values, level, after):
    """Width of the first pulse that rises through level after `after`."""
    rises = [edge for edge in measure.crossings(times, values, level) if edge > after]
    if not rises:
        raise measure.MeasureError(f"no pulse after {after * 1e9:g} ns")
    falls = [edge for edge in measure.crossings(times, values, level, rising=False) if edge > rises[0]]
    if not falls:
        raise measure.MeasureError("the pulse never ends")
    return falls[0] - rises[0]


KEYS = ("fref_hz", "n_div", "icp_up_a", "icp_dn_a", "icp_leak_a", "r1_ohm", "c1_f", "c2_f", "wells_r_ohm", "wells_c_f",
        "vdd_v", "f0_hz", "vc0_v", "kvco_hz_v", "kvco2_hz_v2", "pfd_reset_s", "div_delay_s", "vctrl_min_v", "vctrl_max_v")


def parameter_text(values, corner_name):
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    lines = [f"# loop parameters at {corner_name}, from block runs on transistors"]
    lines += [f"{key} = {values[key]:.9g}" for key in KEYS]
    return "\n".join(lines) + "\n"


def model_figures(text):
    """The figures that build/model/loopgain prints, as {name: value}; both rows' figures must be there."""
    figures = {}
    for line in text.split("\n"):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise measure.MeasureError(f"loopgain printed an unexpected line: {line.strip()}")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise measure.MeasureError(f"loopgain printed a value that is not a number: {line.strip()}") from None
    for name in ("bandwidth_mhz", "phase_margin_deg"):
        if name not in figures:
            raise measure.MeasureError(f"loopgain printed no {name}")
    return figures


def fine_run(corner, band, other, earlier=None):
    """The band and a neighbouring band at vdd/2 in one run, which only picks the band.

    The first run also runs div16 on the neighbour, for the divider's delay. A later run keeps that
    delay, from a band one or two codes away, and takes the neighbour's frequency from the earlier
    run where that measured it without div16, so it runs the band alone."""
    middle = corner.vdd / 2
    cases = [(band, middle, False)]
    centres = dict(earlier["centres"]) if earlier else {}
    if earlier is None:
        cases.append((other, middle, True))
    elif other not in centres:
        cases.append((other, middle, False))
    frequencies, delays = oscillator_runs(corner, f"band{band:02d}", cases, FINE_STOP, FINE_SETTLE)
    centre = frequencies[0]
    centres[band] = centre
    if earlier is None:
        neighbour = frequencies[1]
    else:
        delays = earlier["delays"]
        if len(frequencies) == 2:
            centres[other] = frequencies[1]
        neighbour = centres[other]
    return {"band": band, "step_hz": abs(centre - neighbour), "table": {band: centre, other: neighbour},
            "centres": centres, "delays": delays} | delays


def next_pair(table, band, target=TARGET_HZ):
    """None when band is the one nearest target, judged from it and a measured neighbour, or else
    the next (band, neighbour) to measure.

    A band within half a step of the target is the nearest, since the steps on either side of
    it are close in size. A higher code is a lower frequency."""
    others = [code for code in table if code != band]
    if len(others) != 1 or abs(others[0] - band) != 1 or band not in table:
        raise measure.MeasureError("the table must hold the band and one adjacent band")
    other = others[0]
    if (table[other] - table[band]) * (other - band) >= 0:
        raise measure.MeasureError(f"bands {band} and {other} do not fall in frequency with the code")
    step = abs(table[band] - table[other])
    nearer = min((band, other), key=lambda code: abs(table[code] - target))
    if abs(table[nearer] - target) <= step / 2:
        return None if nearer == band else (nearer, band)
    toward = nearer - 1 if target > table[nearer] else nearer + 1
    if not 0 <= toward < BANDS:
        raise measure.MeasureError(f"{target / 1e9:g} GHz lies beyond band {nearer}")
    return toward, nearer


PUMP = ("xbias", "xcp")
PUMP_PORTS = "up up_b dn dn_b pump_en hold bias_en vctrl vdd vss"
# Logic inputs of the top in lock; any other port gets a net of its own.
LOCKED_LEVELS = {"bias_en": "one", "vco_en": "one", "pump_en": "one", "hold": "zero", "div_rst_n": "one",
                 "out_en": "zero", "track_en": "one", "vctrl": "vload", "vdd": "vdd", "vss": "0", "ref_in": "ref_pad"}


def vctrl_load_top():
    """The top without its filter, and its port list."""
    lines = top_lines()
    header = [line for line in lines if line.split()[:1] == [".subckt"]]
    if len(header) != 1 or header[0].split()[1] != "domainclock":
        raise BenchError("spice/domainclock.sp: expected one .subckt domainclock line")
    ports = header[0].split()[2:]
    instances = [line.split()[0].lower() for line in lines if line.split() and line.split()[0].lower().startswith("x")]
    if "xlpf" not in instances:
        raise BenchError("spice/domainclock.sp: no xlpf instance")
    kept = tuple(instance for instance in instances if instance != "xlpf")
    return cut_top("vctrl_load", " ".join(ports), kept), ports


SWEEP_STEP = 0.05


def block_runs(corner):
    """Pump currents over the window and its leakage, the pfd's reset pulse, and the filter alone."""
    vdd, middle = corner.vdd, corner.vdd / 2
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    body = f"""vdd vdd 0 {vdd}
{logic_levels()}
{cut_top("pump", PUMP_PORTS, PUMP)}

* pump with its switches held by kit buffers, vctrl forced
vup src_up 0 {vdd}
vupb src_upb 0 0
vdn src_dn 0 0
vdnb src_dnb 0 {vdd}
xbup src_up 0 0 vdd_logic vdd_logic s_up sky130_fd_sc_hd__buf_2
xbupb src_upb 0 0 vdd_logic vdd_logic s_upb sky130_fd_sc_hd__buf_2
xbdn src_dn 0 0 vdd_logic vdd_logic s_dn sky130_fd_sc_hd__buf_2
xbdnb src_dnb 0 0 vdd_logic vdd_logic s_dnb sky130_fd_sc_hd__buf_2
xpump s_up s_upb s_dn s_dnb one zero one vforced vdd 0 pump
vforce vforced 0 {middle}

.control
set wr_singlescale
set wr_vecnames
dc vforce {low:.4f} {high:.4f} {SWEEP_STEP}
wrdata pump_up.dat i(vforce)
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
dc vforce {low:.4f} {high:.4f} {SWEEP_STEP}
wrdata pump_dn.dat i(vforce)
alter vdn dc = 0
alter vdnb dc = {vdd}
op
let leak = i(vforce)
echo "pump_leak_a = $&leak"
.endc"""
    text = ngspice(corner, "pump", body)
    up = measure.read_wrdata(corner.folder / "pump_up.dat", ["v-sweep", "i(vforce)"])
    down = measure.read_wrdata(corner.folder / "pump_dn.dat", ["v-sweep", "i(vforce)"])
    if up["v-sweep"] != down["v-sweep"]:
        raise measure.MeasureError("the up and down sweeps differ in their voltages")
    pump = pump_figures(up["v-sweep"], up["i(vforce)"], [-value for value in down["i(vforce)"]], middle)
    pump["icp_leak_a"] = bench.read_figures(text, ["pump_leak_a"])["pump_leak_a"]

    body = f"""vdd vdd 0 {vdd}
{logic_levels()}
{cut_top("pump", PUMP_PORTS, PUMP)}

* pfd on coincident edges, loaded by a pump
vclock src_clock 0 pulse(0 {vdd} 2n 300p 300p 4.7n 10n)
xbref src_clock 0 0 vdd_logic vdd_logic ref_edge sky130_fd_sc_hd__buf_2
xbfb src_clock 0 0 vdd_logic vdd_logic fb_edge sky130_fd_sc_hd__buf_2
xpfd ref_edge fb_edge p_up p_upb p_dn p_dnb vdd 0 pfd
xpfdload p_up p_upb p_dn p_dnb one zero one p_vctrl vdd 0 pump
vpfdload p_vctrl 0 {middle}

* filter alone
vfilter filter_in 0 dc {middle} ac 1
xfilter filter_in 0 lpf

.control
set wr_singlescale
set wr_vecnames
tran 10p 15n 0 10p
wrdata pfd.dat v(p_up) v(p_dn)
ac dec 10 10k 100meg
let yr = -real(i(vfilter))
let yi = -imag(i(vfilter))
wrdata filter.dat yr yi
.endc"""
    ngspice(corner, "pfd_filter", body)
    pfd = measure.read_wrdata(corner.folder / "pfd.dat", ["time", "v(p_up)", "v(p_dn)"])
    widths = [pulse_width(pfd["time"], pfd[name], vdd / 2, 10e-9) for name in ("v(p_up)", "v(p_dn)")]

    columns = measure.read_wrdata(corner.folder / "filter.dat", ["frequency", "yr", "yi"])
    admittances = [complex(g, b) for g, b in zip(columns["yr"], columns["yi"])]
    return pump | {"up_width_s": widths[0], "dn_width_s": widths[1], "pfd_reset_s": sum(widths) / 2,
                   "filter": filter_fit(columns["frequency"], admittances)}


def probe_wells(load_top):
    """The cut top with a probe source between vctrl and vco_core's own vctrl pin."""
    lines = load_top.split("\n")
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["xvco"]]
    if len(found) != 1 or lines[found[0]].split().count("vctrl") != 1:
        raise BenchError("spice/domainclock.sp: expected one xvco line with vctrl on it")
    words = lines[found[0]].split()
    lines[found[0]] = " ".join("vctrl_vco" if word == "vctrl" else word for word in words)
    lines.insert(len(lines) - 1, "vwells_probe vctrl vctrl_vco 0")
    return "\n".join(lines)


def vctrl_load(corner, band):
    """What every block but the filter puts on vctrl at 2 MHz, in lock at the band: vco_core's
    wells' branch, Rw from a copy of its RC alone, and the capacitance of the rest, which counts into C2."""
    middle = corner.vdd / 2
    load_top, ports = vctrl_load_top()
    levels = LOCKED_LEVELS | {f"band{bit}": ("one" if (band >> bit) & 1 else "zero") for bit in range(6)}
    load_nets = " ".join(levels.get(port, f"load_{port}") for port in ports)
    body = f"""vdd vdd 0 {corner.vdd}
{logic_levels()}
{probe_wells(load_top)}
vref ref_pad_src 0 0
rref ref_pad_src ref_pad 50
vload vload 0 dc {middle} ac 1
xload {load_nets} vctrl_load
{bench.rc_copy("rc_in")}
vrc rc_in 0 dc {middle} ac 1
.control
set wr_singlescale
set wr_vecnames
ac lin 3 1meg 3meg
let li = -imag(i(vload))
let wr = real(i(v.xload.vwells_probe))
let wi = imag(i(v.xload.vwells_probe))
let rr = real(-i(vrc))
let ri = imag(-i(vrc))
wrdata vctrl_load.dat li wr wi rr ri
.endc"""
    ngspice(corner, "vctrl_load", body)
    columns = measure.read_wrdata(corner.folder / "vctrl_load.dat", ["frequency", "li", "wr", "wi", "rr", "ri"])
    frequencies = columns["frequency"]
    at = 2e6
    wells = complex(measure.value_at(frequencies, columns["wr"], at), measure.value_at(frequencies, columns["wi"], at))
    rc = complex(measure.value_at(frequencies, columns["rr"], at), measure.value_at(frequencies, columns["ri"], at))
    wells_r, wells_c = measure.wells_branch(at, wells, rc)
    rest = (measure.value_at(frequencies, columns["li"], at) - wells.imag) / (2 * 3.141592653589793 * at)
    if rest <= 0:
        raise measure.MeasureError(f"vctrl's load less vco_core's is {rest * 1e12:.3g} pF")
    return {"c_vctrl_load_f": rest, "wells_r_ohm": wells_r, "wells_c_f": wells_c}


def run_model(corner, values):
    params = corner.folder / "loopgain.params"
    params.write_text(parameter_text(values, corner.name))
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing: run make model")
    done = subprocess.run([str(MODEL), str(params)], capture_output=True, text=True)
    (corner.folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"loopgain model failed on {params}: {(done.stderr or done.stdout).strip()}")
    return model_figures(done.stdout)


def main():
    corner = Corner()
    middle = corner.vdd / 2

    # band nearest the target
    cases = [(band, middle, False) for band in COARSE_BANDS]
    frequencies, _ = oscillator_runs(corner, "coarse", cases, COARSE_STOP, COARSE_SETTLE)
    for band, frequency in zip(COARSE_BANDS, frequencies):
        print(f"f_band{band:02d}_ghz = {frequency / 1e9:.5f}")
    estimate = estimate_band(dict(zip(COARSE_BANDS, frequencies)))
    band = min(BANDS - 1, max(0, round(estimate)))
    other = band + 1 if (estimate >= band or band == 0) and band < BANDS - 1 else band - 1
    oscillator = None
    for _ in range(3):
        oscillator = fine_run(corner, band, other, oscillator)
        pair = next_pair(oscillator["table"], band)
        if pair is None:
            break
        band, other = pair
    else:
        raise BenchError("the band nearest the target was not found in three runs")
    for band, frequency in sorted(oscillator["table"].items()):
        print(f"f_band{band:02d}_ghz = {frequency / 1e9:.5f}")

    # Kvco and f0 at the band from settled runs. The search's runs end at the start-up swing.
    band = oscillator["band"]
    locked = lock_kvco(corner, band)
    oscillator |= {key: locked[key] for key in ("f0_hz", "kvco_hz_v", "kvco2_hz_v2")}
    for name, value in settled.figures(locked["states"][0], "settled"):
        print(f"{name} = {value:.6g}")
    for label, state in zip(("middle", "low", "high"), locked["states"]):
        print(f"kvco_{label}_swing_v = {state.swing:.6g}")
        print(f"kvco_{label}_vpeak_over_vrep_mv = {state.gap * 1e3:.4g}")
        print(f"kvco_{label}_runs = {state.runs}")
    print(f"kvco_step_level = {locked['states'][0].level}")

    blocks = block_runs(corner) | vctrl_load(corner, oscillator["band"])
    filter_values = blocks["filter"]
    values = {"fref_hz": FREF_HZ, "n_div": N_DIV, "icp_up_a": blocks["icp_up_a"], "icp_dn_a": blocks["icp_dn_a"],
              "icp_leak_a": blocks["icp_leak_a"], "r1_ohm": filter_values["r1_ohm"], "c1_f": filter_values["c1_f"],
              "c2_f": filter_values["c2_f"] + blocks["c_vctrl_load_f"], "wells_r_ohm": blocks["wells_r_ohm"],
              "wells_c_f": blocks["wells_c_f"], "vdd_v": corner.vdd,
              "f0_hz": oscillator["f0_hz"], "vc0_v": middle, "kvco_hz_v": oscillator["kvco_hz_v"],
              "kvco2_hz_v2": oscillator["kvco2_hz_v2"], "pfd_reset_s": blocks["pfd_reset_s"],
              "div_delay_s": oscillator["div_delay_ps"] * 1e-12, "vctrl_min_v": WINDOW_MARGIN,
              "vctrl_max_v": corner.vdd - WINDOW_MARGIN}

    figures = {"icp_up_ua": values["icp_up_a"] * 1e6, "icp_dn_ua": values["icp_dn_a"] * 1e6,
               "icp_mismatch_pct": blocks["mismatch"] * 100, "icp_leak_na": values["icp_leak_a"] * 1e9,
               "kvco_mhz_v": values["kvco_hz_v"] / 1e6, "kvco_lock_mhz_v": values["kvco_hz_v"] / 1e6, "kvco2_mhz_v2": values["kvco2_hz_v2"] / 1e6,
               "f0_ghz": values["f0_hz"] / 1e9, "band": oscillator["band"], "step_mhz": oscillator["step_hz"] / 1e6,
               "r1_kohm": values["r1_ohm"] / 1e3, "c1_pf": values["c1_f"] * 1e12, "c2_pf": values["c2_f"] * 1e12,
               "c2_filter_pf": filter_values["c2_f"] * 1e12, "c_vctrl_load_pf": blocks["c_vctrl_load_f"] * 1e12,
               "wells_r_kohm": values["wells_r_ohm"] / 1e3, "wells_c_pf": values["wells_c_f"] * 1e12,
               "div_delay_ps": oscillator["div_delay_ps"], "div16_delay_ps": oscillator["div16_delay_ps"],
               "div2_delay_ps": oscillator["div2_delay_ps"], "cml2cmos_delay_ps": oscillator["cml2cmos_delay_ps"],
               "pfd_reset_ps": values["pfd_reset_s"] * 1e12, "pfd_up_width_ps": blocks["up_width_s"] * 1e12,
               "pfd_dn_width_ps": blocks["dn_width_s"] * 1e12}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, minutes in corner.cpu_minutes.items():
        print(f"cpu_{name}_minutes = {minutes:.3f}")
    print(f"cpu_minutes = {sum(corner.cpu_minutes.values()):.3f}")
    print(f"varactor_retries = {corner.varactor_retries}")

    model = run_model(corner, values)
    for name, value in model.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        sys.exit(1)
