#!/usr/bin/env python3
"""Model bench of domainclock at one corner, run by signoff with every block in cell."""

import argparse
import functools
import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import measure  # noqa: E402
import scenarios  # noqa: E402
import settled  # noqa: E402
import tank  # noqa: E402
from bench import BenchError, read_figures, spice_time  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 3.2e9
REF_HZ = 100e6
DIVIDE = 32
WINDOW_MARGIN = 0.40
LOGIC_EDGE = 100e-12

# Bands of the fit, and one band left out of it to check the fit. Band 31 sets the fit's
# exponent rather than band 63, whose swing falls out of regulation at ss_hot.
FIT_BANDS = (0, 1, 2, 4, 8, 16, 32, 31)
CHECK_BAND = 42
DRIFT_BANDS = (0, 16, 32, 63)
TABLE_POINTS = 3

# Model runs. The ramp takes the whole temperature range in 1 ms, far faster than a die
# can heat, so every walk comes as early and as close to the next as it ever will.
MODEL = ROOT / "build" / "model" / "run"
RAMP = (-40.0, 125.0)
RAMP_US = 1000.0
QUIET_US = 1000.0
SELFTEST_OFFSET_PCT = 0.5

# Oscillator runs: the amplitude control settles, then a window
SETTLE = 15e-9
LONG_SETTLE = 35e-9
WINDOW = 2e-9
DELAY_AFTER = 8e-9
STEP = 5e-12
SETTLE_LIMIT_HZ = 1.0e6


class Corner(bench.Corner):
    def __init__(self):
        super().__init__()
        self.temp = float(bench.environment("SIGNOFF_TEMP"))
        self.ports = subcircuit_ports(self.netlist.read_text())
        self.retries = []
        self.long_settles = 0

    def window(self):
        return WINDOW_MARGIN, self.vdd - WINDOW_MARGIN

    def vctrl_points(self):
        low, high = self.window()
        return [low + (high - low) * index / (TABLE_POINTS - 1) for index in range(TABLE_POINTS)]


def subcircuit_ports(text):
    ports = {}
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def instance(corner, name, cell, nets=None):
    """An instance line of cell with each port on the net of its own name, or on nets[port]."""
    nets = {"vss": "0"} | (nets or {})
    if cell not in corner.ports:
        raise BenchError(f"{cell} is not in the netlist that signoff wrote")
    unknown = sorted(set(nets) - set(corner.ports[cell]))
    if unknown:
        raise BenchError(f"{cell} has no port {', '.join(unknown)}")
    return " ".join([name, *(nets.get(port, port) for port in corner.ports[cell]), cell])


# A singular matrix at the operating point is only a warning when ngspice recovers from it,
# as the core's varactor node does at ff_cold; a run that does not recover aborts. The
# oscillator runs retry a stopped run with other starts of their own.
FAILURES = ("Error", "error:", "Timestep too small", "simulation(s) aborted", "No such file", "non-existent",
            "unknown subckt", "Could not find")
ngspice = functools.partial(bench.ngspice, failures=FAILURES, retries=0)


def logic_drivers(corner, levels):
    """Bench sources for logic levels, each through a kit buffer as the logic's cells would drive them."""
    lines = ["vlogic vdd_logic 0 {vdd}"]
    for port, level in levels.items():
        lines.append(f"vs_{port} s_{port} 0 {level * corner.vdd:g}")
        lines.append(f"xdrv_{port} s_{port} 0 0 vdd_logic vdd_logic {port} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def band_levels(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(6)}


def init_lines():
    return "set num_threads=1\nset wr_singlescale\nset wr_vecnames"


# Oscillator

def oscillator_circuit(corner, band, kick):
    """Bias block, core, coil and the real loads of the tank: cml2cmos, div2, then div16 and outdrv."""
    levels = {"bias_en": 1, "vco_en": 1, "div_rst_n": 1, "out_en": 0} | band_levels(band)
    return "\n".join([
        "vdd vdd 0 {vdd}",
        logic_drivers(corner, levels),
        instance(corner, "xbias", "bias"),
        # ibias_cp ends in a diode like the pump's reference device
        "xcp_diode ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        instance(corner, "xvco", "vco_core"),
        instance(corner, "xcoil", "coil", {"ct": "vdd"}),
        instance(corner, "xcml", "cml2cmos"),
        instance(corner, "xdiv2", "div2"),
        instance(corner, "xdiv16", "div16"),
        instance(corner, "xout", "outdrv"),
        "cw_ibvco ibias_vco 0 20f",
        "cw_ibcp ibias_cp 0 20f",
        "cw_clk3g2 clk3g2 0 8f",
        "cw_clk1g6 clk1g6 0 15f",
        "cw_fb fb_clk 0 15f",
        "cw_out_p clk_out_p 0 50f",
        "cw_out_n clk_out_n 0 50f",
        kick,
    ])


def vctrl_source(vctrl):
    # vctrl from an ideal source let the varactor model's log(cosh) overflow on Newton trials
    # at ss_hot, and ngspice stopped with a time step too small. 100 ohm and 1 pF, much like
    # C2 at the core, avoid it and settle in 0.1 ns.
    return f"vvctrl vctrl_source 0 {vctrl:.6f}\nrvctrl vctrl_source vctrl 100\ncvctrl vctrl 0 1p"


OSC_VECTORS = ["v(tank_p)", "v(tank_n)", "v(clk3g2)", "v(clk1g6)", "v(fb_clk)"]

# Starts for a run that stops. The varactor model's log(cosh) overflows now and then on a
# Newton trial and ngspice stops with a time step too small, most often at ff and 125 C.
# Another kick or a larger gmin takes the run along another path, and counts as a retry.
KICK = "ikick tank_n tank_p pulse(0 2m 0.1n 20p 20p 100p 1)"
OTHER_KICK = "ikick tank_n tank_p pulse(0 20m 10p 10p 10p 40p 1)"
STARTS = ((KICK, ""), (KICK, ".options gmin=1e-10"), (OTHER_KICK, ".options gmin=1e-10"), (OTHER_KICK, ""),
          (KICK, ".options gmin=1e-10 reltol=5e-4"))


def oscillator_session(corner, temp, band, points, settle, name):
    """One ngspice run of the band with a transient for each vctrl point; the points' figures.
    After a stopped run only the points without a whole waveform are run again."""
    stop = settle + WINDOW
    left = list(points)
    for attempt, (kick, options) in enumerate(STARTS):
        lines = [f"option temp={temp:g}"]
        for vctrl in left:
            lines += [f"alter vvctrl dc = {vctrl:.6f}",
                      f"tran {spice_time(STEP)} {spice_time(stop + 0.1e-9)} 0 {spice_time(STEP)}",
                      f"wrdata {point_file(name, vctrl)} {' '.join(OSC_VECTORS)}", "destroy all"]
        body = "\n".join([oscillator_circuit(corner, band, kick), vctrl_source(left[0]), options,
                          f".save {' '.join(OSC_VECTORS)}", ".control", init_lines(), *lines, ".endc"])
        try:
            ngspice(corner, f"{name}_{attempt}", body)
            break
        except BenchError:
            if attempt == len(STARTS) - 1:
                raise
            corner.retries.append(name)
            left = [vctrl for vctrl in left if not whole_waveform(corner.folder / point_file(name, vctrl), stop)]
            if not left:
                raise
    return {vctrl: read_oscillator(corner, point_file(name, vctrl), [(vctrl, settle, stop)]) for vctrl in points}


def whole_waveform(path, stop):
    """True when a wrdata file reaches the transient's stop time."""
    try:
        lines = [line for line in open(path).read().split("\n") if line.strip()]
        return len(lines) > 2 and float(lines[-1].split()[0]) >= stop
    except (OSError, ValueError, IndexError):
        return False


def oscillator_runs(corner, jobs):
    """One ngspice run for each (temperature, band), one transient in it for each vctrl,
    with vctrl held from the start of the transient.

    The core's wells sit behind an RC of about 5 ns, so a transient that stepped vctrl
    would have to wait far longer than a fresh start takes to settle. A point whose
    frequency still moves in its window is run again with a longer settle: the lowest
    band at ss_hot builds its swing slowly."""
    grouped = {}
    for temp, band, vctrl in jobs:
        grouped.setdefault((temp, band), []).append(vctrl)
    results = {}
    for (temp, band), points in grouped.items():
        name = job_file(temp, band)
        found = oscillator_session(corner, temp, band, points, SETTLE, name)
        late = [vctrl for vctrl in points if abs(found[vctrl]["points"][0]["settle"]) > SETTLE_LIMIT_HZ]
        if late:
            corner.long_settles += len(late)
            found |= oscillator_session(corner, temp, band, late, LONG_SETTLE, f"{name}_long")
        entry = {"points": [], "delays": []}
        for vctrl in points:
            entry["points"] += found[vctrl]["points"]
            if found[vctrl]["delay"] is not None:
                entry["delays"].append(found[vctrl]["delay"])
        entry["delay"] = sum(entry["delays"]) / len(entry["delays"]) if entry["delays"] else None
        results[(temp, band)] = entry
    return results


def point_file(name, vctrl):
    return f"{name}_v{vctrl * 1000:04.0f}.dat"


def job_file(temp, band):
    return f"osc_t{temp:+04.0f}_b{band:02d}".replace("+", "p").replace("-", "m")


def read_oscillator(corner, name, windows):
    """Frequency at each window from the tank's zero crossings, its change between the
    window's halves, div2's count over the same window, and the divider chain's delay."""
    columns = measure.read_wrdata(corner.folder / name, ["time", *OSC_VECTORS])
    times = columns["time"]
    difference = [p - n for p, n in zip(columns["v(tank_p)"], columns["v(tank_n)"])]
    tank_edges = measure.crossings(times, difference, 0.0)
    div_edges = measure.crossings(times, columns["v(clk1g6)"], corner.vdd / 2)
    found = {"points": []}
    for vctrl, start, stop in windows:
        inside = [edge for edge in tank_edges if start <= edge <= stop]
        if len(inside) < 5:
            raise BenchError(f"{name}: {len(inside)} tank cycles at vctrl {vctrl:.3f} V; the oscillator did not run")
        frequency = (len(inside) - 1) / (inside[-1] - inside[0])
        half = len(inside) // 2
        early = half / (inside[half] - inside[0])
        late = (len(inside) - 1 - half) / (inside[-1] - inside[half])
        counted = [edge for edge in div_edges if start <= edge <= stop]
        expected = frequency / 2 * (stop - start)
        if abs(len(counted) - expected) > 1.5:
            raise BenchError(f"{name}: div2 gave {len(counted)} edges at vctrl {vctrl:.3f} V, "
                             f"{expected:.1f} expected; div2 does not follow the tank")
        found["points"].append({"vctrl": vctrl, "frequency": frequency, "settle": late - early})
    found["delay"] = divider_delay(corner, columns, tank_edges, DELAY_AFTER)
    return found


def divider_delay(corner, columns, tank_edges, after):
    """Mean delay from the tank's rising crossing to the fb_clk edge it causes, stage by stage:
    tank to clk3g2, clk3g2 to clk1g6, clk1g6 to fb_clk, each from the latest edge before."""
    times = columns["time"]
    fb = [edge for edge in measure.crossings(times, columns["v(fb_clk)"], corner.vdd / 2) if edge > after]
    if not fb:
        return None
    clk3g2 = measure.crossings(times, columns["v(clk3g2)"], corner.vdd / 2)
    clk1g6 = measure.crossings(times, columns["v(clk1g6)"], corner.vdd / 2)
    delays = []
    for edge in fb:
        total, current = 0.0, edge
        for earlier in (clk1g6, clk3g2, tank_edges):
            before = [value for value in earlier if value < current]
            if not before:
                break
            total += current - before[-1]
            current = before[-1]
        else:
            delays.append(total)
    return sum(delays) / len(delays) if delays else None


def band_table(corner):
    """Measure the fit bands, the check band and the drift bands, fit the bank, and build the tables."""
    others = [temp for temp in (-40.0, 125.0) if abs(temp - corner.temp) > 1.0]
    points = corner.vctrl_points()
    jobs = [(corner.temp, band, vctrl) for band in (*FIT_BANDS, CHECK_BAND) for vctrl in points]
    jobs += [(temp, band, vctrl) for temp in others for band in DRIFT_BANDS for vctrl in points]
    results = oscillator_runs(corner, jobs)

    settle = max(abs(point["settle"]) for result in results.values() for point in result["points"])
    if settle > SETTLE_LIMIT_HZ:
        raise BenchError(f"a band moved {settle / 1e6:.2f} MHz within its window: the oscillator had not settled")

    # The measured bands go through a file, which the tests read in the same format.
    path = corner.folder / "bands_measured.txt"
    tank.write_bands(path, {temp: {(band, point["vctrl"]): point["frequency"] for (at, band), result in results.items()
                                   if at == temp for point in result["points"]} for temp in {job[0] for job in jobs}},
                     f"bands measured at {corner.name}")
    bands = tank.read_bands(path)

    def measured(temp, chosen):
        return {key: value for key, value in bands[temp].items() if key[0] in chosen}

    fit = tank.fit_bank(measured(corner.temp, FIT_BANDS))
    check = measured(corner.temp, (CHECK_BAND,))
    error = max(abs(tank.band_frequency(fit, CHECK_BAND, vctrl) - frequency)
                for (band, vctrl), frequency in check.items())
    fits = {corner.temp: fit}
    drifts = {}
    for temp in others:
        drifts[temp] = tank.fit_drift(fit, measured(temp, DRIFT_BANDS))
        fits[temp] = tank.drifted(fit, drifts[temp]["coefficients"])
    tables = {temp: tank.table(each) for temp, each in fits.items()}

    delays = [result["delay"] for (temp, band), result in results.items() if temp == corner.temp and result["delay"]]
    if not delays:
        raise BenchError("no fb_clk edge after 8 ns in any run: div16 did not run")
    return {"fit": fit, "fits": fits, "tables": tables, "drifts": drifts, "check_error": error, "settle": settle,
            "delay": sum(delays) / len(delays), "measured": results}


# Pump, filter and detector

def pump_currents(corner):
    """Up, down and leakage currents into vctrl held at vdd/2, the pump fed by the bias block."""
    levels = {"bias_en": 1, "pump_en": 1, "hold": 0, "up": 0, "up_b": 1, "dn": 0, "dn_b": 1}
    states = {"up": {"up": 1, "up_b": 0, "dn": 0, "dn_b": 1}, "dn": {"up": 0, "up_b": 1, "dn": 1, "dn_b": 0},
              "off": {"up": 0, "up_b": 1, "dn": 0, "dn_b": 1}}
    lines = []
    for state, inputs in states.items():
        for port, level in inputs.items():
            lines.append(f"alter vs_{port} dc = {level * corner.vdd:g}")
        lines.append("op")
        lines.append(f"echo \"current_{state} = $&i(vforce)\"")
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        logic_drivers(corner, levels),
        instance(corner, "xbias", "bias"),
        instance(corner, "xcp", "cp"),
        # ibias_vco ends in vco_core's own diode size
        "xvco_diode ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "cw_ibcp ibias_cp 0 20f",
        f"vforce vctrl 0 {corner.vdd / 2:.6f}",
        ".control", init_lines(), *lines, ".endc"])
    text = ngspice(corner, "pump", body)
    currents = read_figures(text, [f"current_{state}" for state in states])
    # vforce's current runs from vctrl through the source, so it is the current into vctrl
    leak = currents["current_off"]
    return {"icp_up_a": currents["current_up"] - leak, "icp_dn_a": leak - currents["current_dn"], "icp_leak_a": leak}


FILTER_LOW_HZ = 50e3
FILTER_HIGH_HZ = 1e6


def filter_values(corner):
    """R1, C1 and C2 from the filter's admittance at two frequencies, and what the pump, the core
    and the bias network add on vctrl at the higher one: the core's wells' branch, with Rw from a
    copy of its RC alone, and the capacitance of the rest, which counts into C2."""
    lines = []
    for frequency in (FILTER_LOW_HZ, FILTER_HIGH_HZ):
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        lines.append("let filter_re = real(-i(vfilter))")
        lines.append("let filter_im = imag(-i(vfilter))")
        lines.append("let load_im = imag(-i(vload))")
        lines.append("let wells_re = real(i(vwells))")
        lines.append("let wells_im = imag(i(vwells))")
        lines.append("let rc_re = real(-i(vrc))")
        lines.append("let rc_im = imag(-i(vrc))")
        lines.append("echo \"filter_re = $&filter_re filter_im = $&filter_im\"")
        lines.append("echo \"load_im = $&load_im\"")
        lines.append("echo \"wells_re = $&wells_re wells_im = $&wells_im\"")
        lines.append("echo \"rc_re = $&rc_re rc_im = $&rc_im\"")
    levels = {"bias_en": 1, "vco_en": 1, "pump_en": 1, "hold": 0, "up": 0, "up_b": 1, "dn": 0, "dn_b": 1} | band_levels(0)
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        f"vfilter vctrl_filter 0 dc {corner.vdd / 2:.6f} ac 1",
        instance(corner, "xlpf", "lpf", {"vctrl": "vctrl_filter"}),
        logic_drivers(corner, levels),
        f"vload vctrl 0 dc {corner.vdd / 2:.6f} ac 1",
        instance(corner, "xbias", "bias"),
        instance(corner, "xcp", "cp"),
        "vwells vctrl vctrl_vco 0",
        instance(corner, "xvco", "vco_core", {"vctrl": "vctrl_vco"}),
        bench.rc_copy("rc_in"),
        f"vrc rc_in 0 dc {corner.vdd / 2:.6f} ac 1",
        instance(corner, "xcoil", "coil", {"ct": "vdd"}),
        *window_comparator(corner),
        ".control", init_lines(), *lines, ".endc"])
    text = ngspice(corner, "filter", body)
    rows = []
    for line in text.split("\n"):
        words = line.replace("=", " = ").split()
        try:
            if words[:2] == ["filter_re", "="] and len(words) == 6:
                rows.append([float(words[2]), float(words[5])])
            elif words[:2] == ["load_im", "="] and len(words) == 3 and rows:
                rows[-1].append(float(words[2]))
            elif words[:2] in (["wells_re", "="], ["rc_re", "="]) and len(words) == 6 and rows:
                rows[-1] += [float(words[2]), float(words[5])]
        except ValueError:
            raise BenchError(f"filter: unparsed line {line.strip()}") from None
    if len(rows) != 2 or any(len(row) != 7 for row in rows):
        raise BenchError("filter: expected two lines each of the filter's, the load's, the core's and the RC's admittance")
    low, high = (complex(row[0], row[1]) for row in rows)
    r1, c1, c2 = tank.fit_filter(FILTER_LOW_HZ, low, FILTER_HIGH_HZ, high)
    wells = complex(rows[1][3], rows[1][4])
    wells_r, wells_c = measure.wells_branch(FILTER_HIGH_HZ, wells, complex(rows[1][5], rows[1][6]))
    load = (rows[1][2] - wells.imag) / (2 * math.pi * FILTER_HIGH_HZ)
    if load <= 0:
        raise BenchError(f"filter: vctrl's load less the core's is {load * 1e12:.3g} pF")
    return {"r1_ohm": r1, "c1_f": c1, "c2_drawn_f": c2, "vctrl_load_f": load, "c2_f": c2 + load,
            "wells_r_ohm": wells_r, "wells_c_f": wells_c}


def window_comparator(corner):
    """vwin on vctrl, tracking on, where the netlist has it."""
    if "vwin" not in corner.ports:
        return []
    return ["vs_track_en s_track_en 0 {vdd}", "xdrv_track_en s_track_en 0 0 vdd_logic vdd_logic track_en sky130_fd_sc_hd__buf_2",
            instance(corner, "xvwin", "vwin"), "cw_vwin_hi vwin_hi 0 5f", "cw_vwin_lo vwin_lo 0 5f",
            "cw_vwin_far_hi vwin_far_hi 0 5f", "cw_vwin_far_lo vwin_far_lo 0 5f"]


def window_thresholds(corner):
    """vctrl at which vwin_hi and vwin_far_hi rise on a sweep up and vwin_lo and vwin_far_lo
    rise on a sweep down, or None where the netlist has no vwin. The sweeps run from the last
    point, so the comparators' hysteresis acts as it does in the loop."""
    if "vwin" not in corner.ports:
        return None
    low, high = 0.2, corner.vdd - 0.2
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        logic_drivers(corner, {}),
        f"vload vctrl 0 dc {corner.vdd / 2:.6f}",
        *window_comparator(corner),
        ".control", init_lines(),
        f"dc vload {low:.4f} {high:.4f} 0.001", "wrdata window_up.dat v(vwin_hi) v(vwin_far_hi)", "destroy all",
        f"dc vload {high:.4f} {low:.4f} -0.001", "wrdata window_down.dat v(vwin_lo) v(vwin_far_lo)", ".endc"])
    ngspice(corner, "window", body)
    found = {}
    for name, flag in (("window_up.dat", "vwin_hi"), ("window_up.dat", "vwin_far_hi"), ("window_down.dat", "vwin_lo"),
                       ("window_down.dat", "vwin_far_lo")):
        sweep, level = read_sweep(corner.folder / name, f"v({flag})")
        found[f"{flag}_v"] = switch_point(sweep, level, corner.vdd / 2)
    return found


def switch_point(sweep, level, threshold):
    """The swept value at which level rises through threshold, for a sweep either way.
    It must rise exactly once."""
    if len(sweep) != len(level) or len(sweep) < 2:
        raise BenchError("a sweep needs two or more points, with a level for each")
    falling = sweep[-1] < sweep[0]
    # a falling sweep is read as a rising one of the negated value
    values = [-value for value in sweep] if falling else list(sweep)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise BenchError("the sweep does not run one way")
    flips = measure.crossings(values, level, threshold)
    if len(flips) != 1 or measure.crossings(values, level, threshold, rising=False):
        raise BenchError(f"the level crossed {threshold:g} {len(flips)} times upward over the sweep, once expected")
    return -flips[0] if falling else flips[0]


def read_sweep(path, name):
    """The sweep and one vector of a DC sweep written by wrdata, in the order swept."""
    try:
        rows = [line.split() for line in open(path).read().split("\n") if line.strip()]
    except OSError as error:
        raise BenchError(f"can't read {path}: {error}") from None
    if len(rows) < 3 or name not in rows[0]:
        raise BenchError(f"{path} holds no sweep of {name}")
    column = rows[0].index(name)
    try:
        return [float(row[0]) for row in rows[1:]], [float(row[column]) for row in rows[1:]]
    except (ValueError, IndexError):
        raise BenchError(f"{path}: a row is not {len(rows[0])} numbers") from None


def reset_width(corner):
    """Width of the up and dn pulses when ref_clk and fb_clk rise together: the pfd's reset pulse."""
    period = 10e-9
    shape = ((0, 0), (2e-9, 0), (2.3e-9, 1), (7e-9, 1), (7.3e-9, 0), (12e-9, 0), (12.3e-9, 1), (17e-9, 1), (17.3e-9, 0))
    wave = " ".join(f"{spice_time(at)} {level * corner.vdd:g}" for at, level in shape)
    levels = {"bias_en": 1, "pump_en": 1, "hold": 0}
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        logic_drivers(corner, levels),
        f"vclock clock_src 0 pwl({wave})",
        "xdrv_ref clock_src 0 0 vdd_logic vdd_logic ref_clk sky130_fd_sc_hd__buf_2",
        "xdrv_fb clock_src 0 0 vdd_logic vdd_logic fb_clk sky130_fd_sc_hd__buf_2",
        instance(corner, "xpfd", "pfd"),
        instance(corner, "xbias", "bias"),
        instance(corner, "xcp", "cp"),
        "xvco_diode ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        f"vforce vctrl 0 {corner.vdd / 2:.6f}",
        "cw_ref ref_clk 0 10f", "cw_fb fb_clk 0 15f", "cw_up up 0 5f", "cw_upb up_b 0 5f", "cw_dn dn 0 5f", "cw_dnb dn_b 0 5f",
        ".save v(up) v(dn)",
        ".control", init_lines(), f"tran 2p {spice_time(2 * period)} 0 5p", "wrdata pfd.dat v(up) v(dn)", ".endc"])
    ngspice(corner, "pfd", body)
    columns = measure.read_wrdata(corner.folder / "pfd.dat", ["time", "v(up)", "v(dn)"])
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = measure.crossings(columns["time"], columns[name], corner.vdd / 2)
        falls = measure.crossings(columns["time"], columns[name], corner.vdd / 2, rising=False)
        for rise in rises:
            after = [fall for fall in falls if fall > rise]
            if after:
                widths.append(after[0] - rise)
    if len(widths) < 4:
        raise BenchError(f"pfd: {len(widths)} up and dn pulses, 4 expected from two coincident edges")
    return sum(widths) / len(widths)


# Lock band from settled starts

# The band table's runs end at the start-up swing, 15 ns after the kick, where Kvco read up to
# 38 % low at ff_cold. The lock band's gain is read from settled runs instead, and the table
# is scaled to it.
KVCO_STEP = 0.1
PREFIX = "xvco"
settled_ngspice = functools.partial(bench.ngspice, failures=FAILURES)


def settled_transient(corner, name, band, vctrl, stop, lines, finer=0):
    """The oscillator circuit at band and vctrl, started with lines (kick and .ic), to stop.
    Returns its columns and the step level it ended at."""
    vectors = settled.vectors(PREFIX)
    body = "\n".join([oscillator_circuit(corner, band, lines), vctrl_source(vctrl), f".save {' '.join(vectors)}",
                      ".control", init_lines(), f"tran {spice_time(STEP)} {spice_time(stop)} 0 {spice_time(STEP)}",
                      f"wrdata {name}.dat {' '.join(vectors)}", ".endc"])
    settled_ngspice(corner, name, body, finer=finer)
    return measure.read_wrdata(corner.folder / f"{name}.dat", ["time", *vectors]), corner.step_levels[name]


def lock_state(corner, band, vctrl, start=None, name="settled", first=settled.NEARBY, finer=0):
    """The band's settled amplitude state at vctrl, started from start (a settled state at another
    vctrl, or one at this vctrl from another bench) where given, and finer step levels finer."""
    label = f"{name}_b{band:02d}_v{vctrl * 1000:04.0f}"

    def run(attempt, stop, lines, level):
        return settled_transient(corner, f"{label}_{attempt}", band, vctrl, stop, lines, level)

    try:
        if start is None:
            return settled.settle(run, PREFIX, band, vctrl, finer=finer)
        return settled.settle(run, PREFIX, band, vctrl, first, start=start, finer=finer)
    except settled.SettledError as error:
        raise BenchError(str(error)) from None


def lock_kvco(corner, band, starts=None, name="settled"):
    """f0 at vdd/2, Kvco and its curvature at the band, from settled runs at vdd/2 and
    vdd/2 -+ KVCO_STEP (settled.lock_tuning); starts(vctrl) gives another bench's states."""
    def make(vctrl, start, again, first, finer):
        return lock_state(corner, band, vctrl, start, f"{name}_again" if again else name, first, finer)

    try:
        return settled.lock_tuning(make, corner.vdd / 2, KVCO_STEP, starts)
    except settled.SettledError as error:
        raise BenchError(str(error)) from None


def table_kvco(fit, band, middle):
    """f0 at middle and Kvco of the band as the bank fit gives them."""
    low, mid, high = (tank.band_frequency(fit, band, middle + offset) for offset in (-KVCO_STEP, 0.0, KVCO_STEP))
    return mid, (high - low) / (2 * KVCO_STEP)


def scaled_table(rows, ratio, offset, middle):
    """Table rows (band, vctrl, frequency, gain) with each band's tuning scaled by ratio about its
    frequency at middle, and every frequency moved by offset."""
    centres = {band: frequency for band, vctrl, frequency, _ in rows if abs(vctrl - middle) < 1e-6}
    missing = sorted({band for band, *_ in rows} - set(centres))
    if missing:
        raise BenchError(f"the band table has no point at {middle:g} V for bands {missing[:4]}")
    if not ratio > 0:
        raise BenchError(f"a tuning ratio of {ratio:g}")
    return [(band, vctrl, centres[band] + offset + ratio * (frequency - centres[band]), ratio * gain)
            for band, vctrl, frequency, gain in rows]


# Parameter file

def parameters(corner, table, pump, lpf, reset, locked):
    """The model's parameters, the oscillator's from the settled lock band (locked)."""
    middle = corner.vdd / 2
    low_window, high_window = corner.window()
    return {
        "fref_hz": REF_HZ, "n_div": DIVIDE, "icp_up_a": pump["icp_up_a"], "icp_dn_a": pump["icp_dn_a"],
        "icp_leak_a": pump["icp_leak_a"], "r1_ohm": lpf["r1_ohm"], "c1_f": lpf["c1_f"], "c2_f": lpf["c2_f"],
        "wells_r_ohm": lpf["wells_r_ohm"], "wells_c_f": lpf["wells_c_f"],
        "vdd_v": corner.vdd, "f0_hz": locked["f0_hz"], "vc0_v": middle, "kvco_hz_v": locked["kvco_hz_v"],
        "kvco2_hz_v2": locked["kvco2_hz_v2"], "pfd_reset_s": reset,
        "div_delay_s": table["delay"], "vctrl_min_v": low_window, "vctrl_max_v": high_window}


def write_parameters(path, corner, values, extra=()):
    lines = [f"# loop model parameters at {corner.name}, measured by benches/model.py"]
    lines += [f"{key} = {value:.9g}" for key, value in values.items()]
    lines += [f"{key} = {value}" for key, value in extra]
    path.write_text("\n".join(lines) + "\n")


def write_table(path, corner, tables):
    """Band table in the loop model's format, one row a band, temperature and vctrl point."""
    rows = [f"# band table at {corner.name}, fitted by benches/model.py", "# band temp_c vctrl_v freq_hz gain_hz_v"]
    for temp in sorted(tables):
        for band, vctrl, frequency, gain in tables[temp]:
            rows.append(f"{band} {temp:g} {vctrl:.4f} {frequency:.6e} {gain:.6e}")
    path.write_text("\n".join(rows) + "\n")


# Loop model

def run_model(corner, name, params, bands, arguments, required):
    """One scenario of the loop model with the Verilated logic; its figures as a dict."""
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing: build it with make model")
    command = [str(MODEL), str(params), "--bands", str(bands), *arguments]
    with bench.cpu_time(corner, f"model_{name}"):
        done = subprocess.run(command, cwd=corner.folder, capture_output=True, text=True)
    (corner.folder / f"model_{name}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"model run {name} failed: {done.stderr.strip() or 'exit code %d' % done.returncode}")
    try:
        return scenarios.read_output(done.stdout, required)
    except scenarios.ScenarioError as error:
        raise BenchError(f"model run {name}: {error}") from None


def model_figures(corner, params, table, window):
    bands = corner.folder / "bands_corner.txt"
    ramp_bands = corner.folder / "bands_ramp.txt"
    thresholds = [] if window is None else [
        option for flag in ("vwin_hi", "vwin_lo", "vwin_far_hi", "vwin_far_lo")
        for option in (f"--{flag.replace('_', '-')}-v", f"{window[flag + '_v']:.4f}")]
    here = ["--temp-c", f"{corner.temp:g}", *thresholds]
    lock = run_model(corner, "lock", params, bands, ["--scenario", "lock", *here], ["lock_time_us", "band"])
    figures = {"lock_time_us": lock["lock_time_us"], "model_band": lock["band"]}

    runs = {}
    for label, offset in (("fast", SELFTEST_OFFSET_PCT), ("slow", -SELFTEST_OFFSET_PCT)):
        runs[label] = run_model(corner, f"selftest_{label}", params, bands,
                                ["--scenario", "selftest", *here, "--offset-pct", f"{offset:g}"],
                                ["selftest_detected", "selftest_window_detected", "lock_dropped"])
    quiet = run_model(corner, "quiet", params, bands, ["--scenario", "quiet", *here, "--quiet-us", f"{QUIET_US:g}"],
                      ["selftest_false_flags", "track_losses"])
    figures["selftest_false_flags"] = quiet["selftest_false_flags"]
    figures["quiet_lock_losses"] = quiet["track_losses"]

    ramps, shares = [], []
    for start, end in (RAMP, tuple(reversed(RAMP))):
        label = "warming" if end > start else "cooling"
        run = run_model(corner, label, params, ramp_bands,
                        ["--scenario", "ramp", "--temp-c", f"{start:g}", "--to-c", f"{end:g}", "--ramp-us", f"{RAMP_US:g}",
                         *thresholds],
                        ["band", "track_losses", "walks", "worst_phase_hit_ps", "worst_period_change_pct"])
        frequencies = [tank.band_frequency(table["fits"][start], band, corner.vdd / 2) for band in range(tank.BANDS)]
        band, walks = int(run["band"]), int(run["walks"])
        shares.append(scenarios.step_share_pct(frequencies, max(band - walks, 0), min(band + walks, tank.BANDS - 1)))
        ramps.append(run)
    figures |= scenarios.ramp_figures(ramps[0], ramps[1], shares[0], shares[1])
    figures["walk_step_share_pct"] = min(shares)

    # The window's own detection and the lock detector's, apart
    figures |= scenarios.selftest_paths(runs["fast"], runs["slow"])

    # A self-test that never flags leaves no figure, which fails the bench after the rest is printed.
    try:
        figures["selftest_detect_us"] = scenarios.selftest_detect(runs["fast"], runs["slow"])
    except scenarios.ScenarioError as error:
        return figures, str(error)
    return figures, None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks-only", action="store_true", help="measure the blocks and write the model's files, run no model")
    arguments = parser.parse_args()
    corner = Corner()

    table = band_table(corner)
    pump = pump_currents(corner)
    lpf = filter_values(corner)
    reset = reset_width(corner)
    window = window_thresholds(corner)
    middle = corner.vdd / 2
    band = tank.nearest_band(table["fit"], TARGET_HZ, middle)
    locked = lock_kvco(corner, band)
    values = parameters(corner, table, pump, lpf, reset, locked)
    params = corner.folder / "model.params"
    write_parameters(params, corner, values)
    table_f0, table_gain = table_kvco(table["fit"], band, middle)
    ratio, offset = locked["kvco_hz_v"] / table_gain, locked["f0_hz"] - table_f0
    tables = {temp: scaled_table(rows, ratio, offset, middle) for temp, rows in table["tables"].items()}
    write_table(corner.folder / "bands_corner.txt", corner, {corner.temp: tables[corner.temp]})
    write_table(corner.folder / "bands_ramp.txt", corner, {temp: tables[temp] for temp in RAMP})

    figures = {"table_check_error_mhz": table["check_error"] / 1e6, "table_settle_mhz": table["settle"] / 1e6,
               "table_exponent": table["fit"]["exponent"],
               "oscillator_retries": len(corner.retries), "long_settles": corner.long_settles,
               "lock_band": band, "f0_ghz": values["f0_hz"] / 1e9, "kvco_mhz_v": values["kvco_hz_v"] / 1e6,
               "kvco_lock_mhz_v": values["kvco_hz_v"] / 1e6, "table_kvco_mhz_v": table_gain / 1e6,
               "table_f0_ghz": table_f0 / 1e9, "table_kvco_ratio": ratio, "table_f0_offset_mhz": offset / 1e6,
               "icp_up_ua": pump["icp_up_a"] * 1e6, "icp_dn_ua": pump["icp_dn_a"] * 1e6,
               "icp_leak_na": pump["icp_leak_a"] * 1e9, "r1_kohm": lpf["r1_ohm"] / 1e3, "c1_pf": lpf["c1_f"] * 1e12,
               "c2_pf": lpf["c2_f"] * 1e12, "vctrl_load_pf": lpf["vctrl_load_f"] * 1e12,
               "wells_r_kohm": lpf["wells_r_ohm"] / 1e3, "wells_c_pf": lpf["wells_c_f"] * 1e12,
               "pfd_reset_ps": reset * 1e12, "div_delay_ps": table["delay"] * 1e12}
    if window is not None:
        figures |= window
    figures |= dict(settled.figures(locked["states"][0], "settled"))
    for label, state in zip(("middle", "low", "high"), locked["states"]):
        figures[f"kvco_{label}_swing_v"] = state.swing
        figures[f"kvco_{label}_vpeak_over_vrep_mv"] = state.gap * 1e3
        figures[f"kvco_{label}_runs"] = state.runs
    figures["kvco_step_level"] = locked["states"][0].level
    for temp, drift in sorted(table["drifts"].items()):
        label = f"{temp:+.0f}".replace("+", "p").replace("-", "m")
        figures[f"drift_{label}_residual_mhz"] = drift["residual"] / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)

    problem = None
    if not arguments.blocks_only:
        found, problem = model_figures(corner, params, table, window)
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
    model_minutes = sum(minutes for name, minutes in corner.cpu_minutes.items() if name.startswith("model_"))
    print(f"model_cpu_minutes = {model_minutes:.3f}")
    print(f"cpu_minutes = {sum(corner.cpu_minutes.values()):.3f}")
    if problem:
        raise BenchError(problem)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, tank.FitError, scenarios.ScenarioError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
