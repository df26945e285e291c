import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import measure
from model import fit as model_fit
from model import jitter, search
from model.loop import AnalogSide, Fit, load_fit

BANDS = range(5)
FRACTION_TOP = 0.75
FRACTION_BOTTOM = 0.355
LINE_FRACTIONS = (0.75, 0.68, 0.61, 0.575, 0.54, 0.505, 0.47, 0.435, 0.40)
FRACTION_KNEE = 0.60
LINE_START = 0.2e-9
LINE_PERIOD_SHORTEST = 1 / 800e6
LINE_PERIOD_LONGEST = 1 / 400e6
FIRST_PERIODS = 4
LEAST_PERIODS = 3
UPPER_SETTLE = (6e-9, 5e-9, 4e-9, 3e-9, 3e-9)
LOWER_SETTLE = (10e-9, 9e-9, 8e-9, 7e-9, 6.5e-9)
STEP_LEAD = 60e-12
LINE_POINTS_PER_PERIOD = 30
STEP_TIME = 50e-12
PUMP_STEP = 0.015


class SimulationError(measure.MeasureError):
    pass


def band_frequency_mhz(band):
    return 400.0 + 100.0 * band


def subcircuit_ports(netlist, name):
    """Port names of a subcircuit in the netlist that the sign-off command wrote."""
    text = open(netlist).read().replace("\n+", " ")
    found = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise measure.MeasureError(f"{netlist} defines no subcircuit {name}")
    return found.group(1).split()


def instance(name, ports, cell):
    nodes = ["0" if port == "vss" else port for port in ports]
    return f"{name} {' '.join(nodes)} {cell}"


def run_spice(run_folder, name, text):
    """Write a deck into the run folder, run ngspice on it and append its log to run.log."""
    deck = os.path.join(run_folder, f"{name}.sp")
    log = os.path.join(run_folder, f"{name}.log")
    with open(deck, "w") as file:
        file.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck, "-o", log], cwd=run_folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(run_folder, "deck_cpu.txt"), "a") as file:
        used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        file.write(f"{name} {used:.1f}\n")
    output = open(log, errors="replace").read() if os.path.exists(log) else ""
    with open(os.path.join(run_folder, "run.log"), "a") as file:
        file.write(output)
    # ngspice can exit 0 after a failed analysis, so its log is read as well
    failed = re.search(r"^(Error|.*(simulation\(s\) aborted|Timestep too small|"
                       r"no such vector|singular matrix))", output, re.MULTILINE | re.IGNORECASE)
    if result.returncode != 0 or failed:
        reason = failed.group(0) if failed else f"exit {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}), see {log}")


def header(title, solver="sparse"):
    """Title, models and cells of a deck, and its solver. KLU breaks .noise, and on the
    line decks it stops with a time step too small, so only the whole loop runs on it."""
    return (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n.options {solver}\n")


def clock(period, start):
    return (f"vclock_p clock_p 0 pulse(0.4 0.8 {start:g} 50p 50p {period / 2 - 50e-12:g} {period:g})\n"
            f"vclock_n clock_n 0 pulse(0.8 0.4 {start:g} 50p 50p {period / 2 - 50e-12:g} {period:g})\n"
            "rclock_p clock_p inp 100\nrclock_n clock_n inn 100\n")


def tap_load(tap, interpolators=4, output=None):
    """A tap's loads as in dll_top: a receiver, with the capacitance output on its output where
    given, its wire, and interpolator inputs, each the cell that t0 carries in the IP,
    dll_tapload, which copies one interpolator input pair with its bias."""
    lines = [f"xd2s{tap} t{tap}p t{tap}n c{tap} vdd 0 dll_d2s"]
    if output:
        lines.append(f"cc{tap} c{tap} 0 {output}")
    lines += [f"xtapload{tap}_{copy} t{tap}p t{tap}n vctrl vdd 0 dll_tapload" for copy in range(interpolators)]
    lines += [f"cwire_t{tap}{side} t{tap}{side} 0 15f" for side in "pn"]
    return lines


def line_loads():
    """A receiver on every tap and the four lanes' interpolators, t0 standing for t4, which
    is a period later in lock. Each receiver output carries 10 fF for the detector or a sampler,
    because left open its fast edges cost ngspice two fifths more Newton iterations at ff_cold,
    and each interpolator output carries 5 fF for its buffer's input.
    dll_tapload, which stands for an interpolator input on t0 in the IP, loads a tap more
    than the interpolator does, so the measured taps carry the interpolators themselves."""
    lines = []
    for tap in range(4):
        lines += tap_load(tap, interpolators=0, output="10f")
    select = ["0 0", "vdd 0", "vdd vdd", "0 vdd"]
    for lane in range(4):
        lines.append(f"xinterp{lane} t0p t0n t2p t2n t1p t1n t3p t3n {select[lane]} "
                     + " ".join(["0"] * 8 + ["vdd"] * 8) + f" mix{lane}p mix{lane}n vctrl vdd 0 dll_interp")
        lines += [f"cmix{lane}{side} mix{lane}{side} 0 5f" for side in "pn"]
    return lines


def line_periods(fit, band, vdd):
    """Input period of each level of the staircase: the committed fit's delay there, so that
    the line is read where it locks, held within the input rates of 400 to 800 MHz. Read at
    one rate a band, the line below that rate's lock level ran 18 % longer at 400 MHz than the
    fit made at 600 MHz gave (tt, band 2, 0.44 of vdd)."""
    return [min(max(fit.delay(band, fraction * vdd), LINE_PERIOD_SHORTEST), LINE_PERIOD_LONGEST)
            for fraction in LINE_FRACTIONS]


def line_steps(band, periods):
    """vctrl fractions of the staircase, top down, each with its input period and the
    periods it is held. A level is read on its last edge, so it takes one period more than
    the time the delay needs after the step to settle within about 1 %. Runs at tt with long
    holds found that time longer below FRACTION_KNEE and in the lower bands. The first level
    starts from the operating point and needs only the line's own settling. The levels are
    closer below FRACTION_KNEE, where the curves bend and the loop locks at most input rates."""
    steps = []
    for index, (fraction, period) in enumerate(zip(LINE_FRACTIONS, periods)):
        settle = (UPPER_SETTLE if fraction >= FRACTION_KNEE else LOWER_SETTLE)[band]
        cycles = 1 + int(np.ceil(settle / period - 1e-6))
        steps.append((fraction, period, FIRST_PERIODS if index == 0 else max(cycles, LEAST_PERIODS)))
    return steps


def line_clock(steps):
    """The input clock of the staircase, edge by edge, each level at its own period, with
    50 ps edges."""
    points, edge = [(0.0, 0.4)], LINE_START
    for _, period, cycles in steps:
        for _ in range(cycles):
            points += [(edge, 0.4), (edge + 50e-12, 0.8), (edge + period / 2, 0.8),
                       (edge + period / 2 + 50e-12, 0.4)]
            edge += period
    positive = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    negative = " ".join(f"{time:.6e} {1.2 - value:g}" for time, value in points)
    return (f"vclock_p clock_p 0 pwl({positive})\nvclock_n clock_n 0 pwl({negative})\n"
            "rclock_p clock_p inp 100\nrclock_n clock_n inn 100\n")


def line_deck(band, vdd, fit):
    """One band's tuning curve in one transient, vctrl stepping down across the range with
    the input at each level's own period (line_periods). The replica bias takes several
    nanoseconds to follow a step of vctrl, longest at the bottom of the range, and a delay read
    before it has settled is off by up to a fifth, so each level is held for the times of
    line_steps and read on its last edge. Each step falls within STEP_LEAD before an input
    edge, after the edge before it has left S2. A ramp instead of steps would read every delay
    with the bias lagging behind vctrl.

    Four stages of the line stand for the five. S0 takes the input clock, whose swing is
    not the line's, which makes S1 slower than the stages after it, so S1 is measured on its
    own and S2, driven and loaded as S3 and S4 are, stands for those three:
    D = (t1 − t0) + 3 (t2 − t1). The taps carry the loads of the IP (line_loads).
    """
    netlist = os.environ["SIGNOFF_NETLIST"]
    steps = line_steps(band, line_periods(fit, band, vdd))
    points = [f"0 {steps[0][0] * vdd:.5f}"]
    edge = LINE_START
    for (fraction, period, cycles), (following, _, _) in zip(steps, steps[1:]):
        edge += cycles * period
        points += [f"{edge - STEP_LEAD:.6e} {fraction * vdd:.5f}",
                   f"{edge - STEP_LEAD + STEP_TIME:.6e} {following * vdd:.5f}"]
    # The run ends STEP_LEAD before the input edge that would open another level, well off
    # the falling edges, on which ngspice once stopped with a time step too small.
    stop = edge + steps[-1][2] * steps[-1][1] - STEP_LEAD
    shortest = min(period for _, period, _ in steps)
    stage = subcircuit_ports(netlist, "dll_stage")
    lines = [header(f"line delay of band {band}")]
    if "dll_tapload" not in open(netlist).read():
        lines.append(f".include {ROOT}/ip/dll_tapload.sp")
    # The line starts at the full supply with the bias already at the top level, which the
    # first replica took over 10 ns to reach from a ramp.
    lines += [f"vsupply vdd 0 {vdd:g}", f"vctrl vctrl 0 pwl({' '.join(points)})",
              line_clock(steps)]
    lines += [f"vcode{k} code{k} 0 {vdd * ((band >> k) & 1):g}" for k in (2, 1, 0)]
    lines += ["xbandec code2 code1 code0 b3 b4 b5 b6 vdd 0 dll_bandec",
              "xrbias vctrl b3 b4 b5 b6 vbp vdd 0 dll_rbias",
              "cwire_vctrl vctrl 0 15f", "cwire_vbp vbp 0 15f"]
    chain = (("inp", "inn", "t0"), ("t0p", "t0n", "t1"), ("t1p", "t1n", "t2"), ("t2p", "t2n", "t3"))
    for k, (positive, negative, sink) in enumerate(chain):
        nodes = {"inp": positive, "inn": negative, "outp": f"{sink}p", "outn": f"{sink}n"}
        lines.append(f"xs{k} " + " ".join(nodes.get(port, "0" if port == "vss" else port)
                                         for port in stage) + " dll_stage")
    lines += line_loads()
    lines += [".save v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(vctrl)",
              f".tran {shortest / LINE_POINTS_PER_PERIOD:g} {stop:g}",
              ".control", "set wr_vecnames", "set wr_singlescale", "run",
              "let t0 = v(t0p) - v(t0n)", "let t1 = v(t1p) - v(t1n)", "let t2 = v(t2p) - v(t2n)",
              f"wrdata line_{band} t0 t1 t2 v(vctrl)", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


# pump currents

def pump_deck(vdd):
    """Up alone and down alone, each held while vctrl is swept, in every band. The pump is
    biased by its own replica and band decoder, as in the core."""
    low, high = FRACTION_BOTTOM * vdd, FRACTION_TOP * vdd
    lines = [header("pump currents against vctrl and band"),
             f"vdd vdd 0 {vdd:g}",
             "vcode2 code2 0 0", "vcode1 code1 0 0", "vcode0 code0 0 0",
             "xbandec code2 code1 code0 b3 b4 b5 b6 vdd 0 dll_bandec",
             "xrbias vctrl b3 b4 b5 b6 vbp vdd 0 dll_rbias",
             "cwire_vbp vbp 0 15f",
             f"vhold vhold 0 {0.6 * vdd:g}", "vsense vhold vctrl 0", "cwire_vctrl vctrl 0 15f",
             "vup up 0 0", f"vupb upb 0 {vdd:g}", "vdn dn 0 0", f"vdnb dnb 0 {vdd:g}",
             f"ven en 0 {vdd:g}",
             "xpump up upb dn dnb en vbp b3 b4 b5 b6 vctrl vdd 0 dll_cp",
             ".control", "set wr_vecnames", "set wr_singlescale"]
    for band in BANDS:
        for k in (2, 1, 0):
            lines.append(f"alter vcode{k} = {vdd * ((band >> k) & 1):g}")
        for side, other in (("up", "dn"), ("dn", "up")):
            lines += [f"alter v{side} = {vdd:g}", f"alter v{side}b = 0",
                      f"alter v{other} = 0", f"alter v{other}b = {vdd:g}",
                      f"dc vhold {low:.4f} {high:.4f} {PUMP_STEP * vdd:.4f}",
                      "let pump_current = -i(vsense)",
                      f"wrdata pump_{band}_{side} v(vctrl) pump_current"]
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


# rail monitor and filter

def railmon_deck(vdd):
    """The ladder and rail monitor with vctrl swept up and then down, and the filter
    capacitance from a small-signal current at 10 MHz."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    ladder = subcircuit_ports(netlist, "dll_ladder")
    railmon = subcircuit_ports(netlist, "dll_railmon")
    flags = [port for port in ("vlo", "vsrch", "vhi") if port in railmon]
    low, high = 0.30 * vdd, 0.85 * vdd
    step = 0.002 * vdd
    return "\n".join([
        header("rail monitor trips and filter capacitance"),
        f"vdd vdd 0 {vdd:g}",
        instance("xladder", ladder, "dll_ladder"),
        instance("xrailmon", railmon, "dll_railmon"),
        f"vctrl vctrl 0 {0.6 * vdd:g}",
        "vpreset preset 0 0",
        f"vfilter filter 0 dc {0.6 * vdd:g} ac 1",
        "xlf filter preset vpre vdd 0 dll_lf",
        ".control", "set wr_vecnames", "set wr_singlescale",
        f"dc vctrl {low:.4f} {high:.4f} {step:.5f}",
        f"wrdata railmon_up v(vctrl) {' '.join(f'v({flag})' for flag in flags)}",
        f"dc vctrl {high:.4f} {low:.4f} {-step:.5f}",
        f"wrdata railmon_down v(vctrl) {' '.join(f'v({flag})' for flag in flags)}",
        "ac lin 1 10meg 10meg",
        "let capacitance = -imag(i(vfilter)) / (2 * pi * 10e6)",
        "print capacitance > filter.txt",
        "rusage all", ".endc", ".end", ""])


# detector reset and harmonic sampler instant

def timing_deck(vdd):
    """ref and fb from two receivers on one clock at 800 MHz, so that the detector's up and
    down pulses give its reset time."""
    period = 1.25e-9
    stop = 20 * period
    return (header("detector reset")
            + f"vdd vdd 0 {vdd:g}\n" + clock(period, 2e-9)
            + "xrx_ref inp inn c0 vdd 0 dll_d2s\nxrx_fb inp inn c4 vdd 0 dll_d2s\n"
            + "cwire_c0 c0 0 8f\ncwire_c4 c4 0 8f\n"
            + f"ven en 0 {vdd:g}\n"
            + "xpfd c0 c4 en up upb dn dnb vdd 0 dll_pfd\n"
            + "vcode2 code2 0 0\nvcode1 code1 0 0\nvcode0 code0 0 0\n"
            + "xbandec code2 code1 code0 b3 b4 b5 b6 vdd 0 dll_bandec\n"
            + "xrbias vctrl b3 b4 b5 b6 vbp vdd 0 dll_rbias\n"
            + f"vctrl vctrl 0 {0.6 * vdd:g}\n"
            + "xpump up upb dn dnb en vbp b3 b4 b5 b6 vctrl vdd 0 dll_cp\n"
            + f".tran {period / 100:g} {stop:g}\n"
            + ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
            + "wrdata timing v(up) v(dn)\nrusage all\n.endc\n.end\n")


def sampler_deck():
    """The sampler bench's deck at the fit's rate, with the run's models and cells."""
    lines = open(os.path.join(ROOT, "benches", "sampler.sp")).read().splitlines()
    rate = [k for k, line in enumerate(lines) if re.match(r"\.param fin_mhz\s*=", line)]
    if len(rate) != 1 or not any(line.startswith("wrdata sampler ") for line in lines):
        raise measure.MeasureError("the sampler deck sets no single fin_mhz or writes no sampler file")
    lines[rate[0]] = f".param fin_mhz = {model_fit.SAMPLER_FIN_MHZ:g}"
    body = [line for line in lines[1:] if not line.startswith(".include ip/")]
    return header(lines[0]) + "\n".join(body) + "\n"


# jitter: impulse sensitivity and device noise

ISF_FIN_MHZ = 800.0
ISF_STEPS = 60
# The lane's bias is still moving 15 ns after vctrl reaches the lock level, and kicks read then
# gave ff_cold about six times the jitter of a lane settled for 45 ns.
ISF_SETTLE_CYCLES = 40
SETTLED_SHARE = 0.05
KICKS_PER_BLOCK = 8
KICK_WIDTH = 10e-12
KICK_CHARGE = {"stage": 1e-15, "interpolator": 1e-15, "buffer": 0.2e-15}
KICK_NODES = {"stage": ("t1n", "t1p"), "interpolator": ("mixn", "mixp"), "buffer": ("0", "oa")}
STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def subcircuit_text(path, name):
    text = open(path).read()
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*$", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise measure.MeasureError(f"{path} defines no subcircuit {name}")
    return found.group(0)


def buffer_probe():
    """dll_lanebuf with its first-stage output oa brought out as a port, so that the jitter
    decks can kick it and read its noise. The devices are those of the netlist."""
    text = subcircuit_text(os.environ["SIGNOFF_NETLIST"], "dll_lanebuf").replace("\n+", " ")
    if not re.search(r"\boa\b", text):
        raise measure.MeasureError("dll_lanebuf has no node oa to kick")
    first, rest = text.split("\n", 1)
    first = first.replace("dll_lanebuf", "dll_lanebuf_probe", 1) + " oa"
    rest = re.sub(r"^\.ends.*$", ".ends dll_lanebuf_probe", rest, flags=re.MULTILINE)
    return first + "\n" + rest


def flip_flop():
    return subcircuit_text(os.path.join(os.environ["PDK_ROOT"], STD_CELLS), "sky130_fd_sc_hd__dfxtp_2")


APPROACH_FRACTION = 0.70
APPROACH_START = 3e-9
APPROACH_END = 5e-9


def lane_circuit(band, vdd, vctrl, period):
    """S0 to S2 of the line at a fixed vctrl, and one lane between t1 and t2 (code 24, which
    blends the two equally) with its buffer and flip-flop loads. The interpolator's unused pairs take
    t0 and t1 inverted, which is what t4 and t3 carry in lock."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    stage = subcircuit_ports(netlist, "dll_stage")
    buffer_ports = subcircuit_ports(netlist, "dll_lanebuf") + ["oa"]
    lines = []
    if "dll_tapload" not in open(netlist).read():
        lines.append(f".include {ROOT}/ip/dll_tapload.sp")
    # vctrl comes down to the lock level from near VC_HI, as after a release, because on the
    # one-section line an operating point at the lock level left the stages stuck at ff_cold in
    # band 2.
    approach = APPROACH_FRACTION * vdd
    lines += [buffer_probe(), flip_flop(), f"vsupply vdd 0 {vdd:g}",
              f"vctrl vctrl 0 pwl(0 {approach:.5f} {APPROACH_START:g} {approach:.5f} {APPROACH_END:g} {vctrl:.5f})",
              clock(period, 0.2e-9)]
    lines += [f"vcode{k} code{k} 0 {vdd * ((band >> k) & 1):g}" for k in (2, 1, 0)]
    lines += ["xbandec code2 code1 code0 b3 b4 b5 b6 vdd 0 dll_bandec",
              "xrbias vctrl b3 b4 b5 b6 vbp vdd 0 dll_rbias",
              "cwire_vctrl vctrl 0 15f", "cwire_vbp vbp 0 15f"]
    chain = (("inp", "inn", "t0"), ("t0p", "t0n", "t1"), ("t1p", "t1n", "t2"))
    for k, (positive, negative, sink) in enumerate(chain):
        nodes = {"inp": positive, "inn": negative, "outp": f"{sink}p", "outn": f"{sink}n"}
        lines.append(f"xs{k} " + " ".join(nodes.get(port, "0" if port == "vss" else port)
                                         for port in stage) + " dll_stage")
    # t1, whose stage is kicked, carries its receiver and three interpolator inputs besides
    # this lane's, and t0 and t2 only their receivers
    lines += tap_load(0, interpolators=0) + tap_load(1, interpolators=3) + tap_load(2, interpolators=0)
    lines.append("xinterp t0p t0n t2p t2n t1p t1n t1n t1p vdd 0 "
                 + " ".join(["0"] * 8 + ["vdd"] * 8) + " mixp mixn vctrl vdd 0 dll_interp")
    nodes = {"inp": "mixp", "inn": "mixn", "out": "lane", "vdd": "vdd", "oa": "oa"}
    lines.append("xbuffer " + " ".join(nodes.get(port, "0") for port in buffer_ports)
                 + " dll_lanebuf_probe")
    lines += [f"xflop{k} lane 0 0 0 vdd vdd q{k} sky130_fd_sc_hd__dfxtp_2" for k in range(4)]
    lines.append("cwire_lane lane 0 30f")
    return lines


def settle_deck(band, vdd, vctrl, period):
    return "\n".join([header("lane at lock, settled")] + lane_circuit(band, vdd, vctrl, period) + [
        ".save v(t1p) v(t1n) v(mixp) v(mixn) v(oa) v(lane)",
        f".tran {period / ISF_STEPS:g} {ISF_SETTLE_CYCLES * period:g}",
        ".control", "set wr_vecnames", "set wr_singlescale", "run",
        "let stage = v(t1p) - v(t1n)", "let interpolator = v(mixp) - v(mixn)",
        "wrdata settle stage interpolator v(oa) v(lane) v(t1p) v(mixp)",
        "rusage all", ".endc", ".end", ""])


def kick_times(run_folder, vdd, period):
    """Kick times for each block: KICKS_PER_BLOCK evenly over one period about the node's
    rising crossing, each in its own pair of periods after the settling ones. The node's
    rising transition (10 to 90 %) is kept to choose the bias point of each kick."""
    wave = measure.read_wrdata(os.path.join(run_folder, "settle"))
    last = wave["time"] > wave["time"][-1] - 2 * period
    windows = {}
    for block, column, level in (("stage", "stage", 0.0), ("interpolator", "interpolator", 0.0),
                                 ("buffer", "v(oa)", None)):
        value = wave[column]
        low, high = value[last].min(), value[last].max()
        middle = (low + high) / 2 if level is None else level
        crossing = measure.crossings(wave["time"], value, middle, "rise")
        crossing = crossing[crossing > wave["time"][-1] - 2 * period]
        ten = measure.crossings(wave["time"], value, low + 0.1 * (high - low), "rise")
        ninety = measure.crossings(wave["time"], value, low + 0.9 * (high - low), "rise")
        if crossing.size == 0 or ten.size == 0:
            raise measure.MeasureError(f"the {block} node does not switch in the settled lane")
        complete = [start for start in ten if np.any((ninety > start) & (ninety < start + period / 2))]
        if not complete:
            raise measure.MeasureError(f"the {block} node never finishes a rise")
        rise = ninety[ninety > complete[-1]][0] - complete[-1]
        phase = np.mod(crossing[-1] - 0.2e-9 - 25e-12, period)
        windows[block] = (phase, max(rise, 30e-12), low, high, middle)
    kicks = []
    cycle = ISF_SETTLE_CYCLES
    for block in KICK_NODES:
        phase, rise = windows[block][:2]
        for offset in (np.arange(KICKS_PER_BLOCK) - KICKS_PER_BLOCK // 2) * period / KICKS_PER_BLOCK:
            kicks.append((block, 0.2e-9 + 25e-12 + cycle * period + phase + offset, offset))
            cycle += 2
    return kicks, windows, cycle


def kick_deck(band, vdd, vctrl, kicks, cycles, period):
    lines = [header("lane at lock, charge kicks")] + lane_circuit(band, vdd, vctrl, period)
    for block, (source_node, sink_node) in KICK_NODES.items():
        points = ["0 0"]
        amplitude = KICK_CHARGE[block] / KICK_WIDTH
        for name, time, _ in kicks:
            if name == block:
                points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {2 * amplitude:.6e}",
                           f"{time + KICK_WIDTH / 2:.6e} 0"]
        lines.append(f"ikick_{block} {source_node} {sink_node} pwl({' '.join(points)})")
    lines += [".save v(lane)",
              f".tran {period / ISF_STEPS:g} {(cycles + 7) * period:g}",
              ".control", "set wr_vecnames", "set wr_singlescale", "run",
              "wrdata kicks v(lane)", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def sensitivities(run_folder, vdd, kicks, period):
    """Γ of each kick, s/C, from the shift of the lane edges in the two periods after it
    against the settled edge phase of the periods with no kick in them."""
    wave = measure.read_wrdata(os.path.join(run_folder, "kicks"))
    edges = measure.crossings(wave["time"], wave["v(lane)"], vdd / 2, "rise")
    kicked = np.zeros(edges.size, dtype=bool)
    for _, time, _ in kicks:
        kicked |= (edges > time) & (edges <= time + 2 * period)
    first_kick = min(time for _, time, _ in kicks)
    phases = np.unwrap(np.mod(edges - 0.2e-9, period) * 2 * np.pi / period) * period / (2 * np.pi)
    # The edges after the last kick and the two before the first give the settled phase, as
    # a line through them, so that a lane still drifting slowly is read against its drift.
    # Each must lie within 1 ps or SETTLED_SHARE of the largest shift of that line.
    # A kick can leave a tail of a few per cent past its two periods, so no edge within
    # four periods of a kick counts as quiet.
    tail = np.zeros(edges.size, dtype=bool)
    for _, time, _ in kicks:
        tail |= (edges > time) & (edges <= time + 4 * period)
    quiet = ((~tail) & (edges > first_kick)) | np.isin(
        np.arange(edges.size), np.nonzero(edges < first_kick)[0][-2:])
    if quiet.sum() < 4:
        raise measure.MeasureError("too few lane edges free of kicks before and after them")
    baseline = np.polyval(np.polyfit(edges[quiet], phases[quiet], 1), edges)
    phases = phases - baseline
    spread = np.abs(phases[quiet]).max()
    largest = np.abs(phases[kicked]).max() if kicked.any() else 0.0
    if spread > max(SETTLED_SHARE * largest, 1e-12):
        raise measure.MeasureError(f"lane edges without kicks lie up to {spread * 1e12:.2f} ps "
                                   f"from the settled phase, against shifts up to {largest * 1e12:.2f} ps")
    result = {block: [] for block in KICK_NODES}
    for block, time, offset in kicks:
        inside = (edges > time) & (edges <= time + 2 * period)
        shift = float(np.sum(phases[inside]))
        result[block].append((offset, shift / KICK_CHARGE[block]))
    return result


def noise_deck(band, vdd, vctrl, levels):
    """.noise of each block at its two bias points in the cycle, balanced at its crossing
    and switched fully one way, as the noise current at its kicked node."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    stage = subcircuit_ports(netlist, "dll_stage")
    buffer_ports = subcircuit_ports(netlist, "dll_lanebuf") + ["oa"]
    lines = [header("block noise at the lane's bias points")]
    if "dll_tapload" not in open(netlist).read():
        lines.append(f".include {ROOT}/ip/dll_tapload.sp")
    lines += [buffer_probe(), flip_flop(), f"vsupply vdd 0 {vdd:g}", f"vctrl vctrl 0 {vctrl:.5f}"]
    lines += [f"vcode{k} code{k} 0 {vdd * ((band >> k) & 1):g}" for k in (2, 1, 0)]
    lines += ["xbandec code2 code1 code0 b3 b4 b5 b6 vdd 0 dll_bandec",
              "xrbias vctrl b3 b4 b5 b6 vbp vdd 0 dll_rbias"]

    # stage S1 with its tap loads
    nodes = {"inp": "stage_inp", "inn": "stage_inn", "outp": "t1p", "outn": "t1n"}
    lines.append("xstage " + " ".join(nodes.get(port, "0" if port == "vss" else port)
                                      for port in stage) + " dll_stage")
    lines += tap_load(1)
    lines += ["vstage_inp stage_inp 0 0.5", "vstage_inn stage_inn 0 0.5",
              "istage t1n t1p dc 0 ac 1"]

    # interpolator loaded by its buffer
    lines += [f"v{name} {name} 0 0.5" for name in ("a0p", "a0n", "a180p", "a180n",
                                                    "b90p", "b90n", "b270p", "b270n")]
    lines.append("xinterp a0p a0n a180p a180n b90p b90n b270p b270n vdd 0 "
                 + " ".join(["0"] * 8 + ["vdd"] * 8) + " mixp mixn vctrl vdd 0 dll_interp")
    nodes = {"inp": "mixp", "inn": "mixn", "out": "lane_interp", "vdd": "vdd", "oa": "oa_interp"}
    lines.append("xbuffer_interp " + " ".join(nodes.get(port, "0") for port in buffer_ports)
                 + " dll_lanebuf_probe")
    lines.append("iinterp mixn mixp dc 0 ac 1")

    # buffer loaded by its flip-flops
    lines += ["vbuffer_inp buffer_inp 0 0.5", "vbuffer_inn buffer_inn 0 0.5"]
    nodes = {"inp": "buffer_inp", "inn": "buffer_inn", "out": "lane", "vdd": "vdd", "oa": "oa"}
    lines.append("xbuffer " + " ".join(nodes.get(port, "0") for port in buffer_ports)
                 + " dll_lanebuf_probe")
    lines += [f"xflop{k} lane 0 0 0 vdd vdd q{k} sky130_fd_sc_hd__dfxtp_2" for k in range(4)]
    lines += ["cwire_lane lane 0 30f", "ibuffer 0 oa dc 0 ac 1"]

    # pump with both currents on, as during the detector's reset
    lines += ["vup up 0 {0}".format(vdd), "vupb upb 0 0", "vdn dn 0 {0}".format(vdd), "vdnb dnb 0 0",
              f"ven en 0 {vdd:g}", "xpump up upb dn dnb en vbp b3 b4 b5 b6 pump_out vdd 0 dll_cp",
              f"vpump_hold pump_hold 0 {vctrl:.5f}",
              "* a bench resistor holds the pump's output at vctrl without loading its noise",
              "rpump_hold pump_hold pump_out 1g", "ipump 0 pump_out dc 0 ac 1"]

    tap_low, tap_high, tap_mid = levels["tap"]
    buffer_low, buffer_high, buffer_mid = levels["mix"]
    points = {
        "balanced": {"stage_inp": tap_mid, "stage_inn": tap_mid,
                     **{name: tap_mid for name in ("a0p", "a0n", "a180p", "a180n", "b90p", "b90n", "b270p", "b270n")},
                     "buffer_inp": buffer_mid, "buffer_inn": buffer_mid},
        "switched": {"stage_inp": tap_high, "stage_inn": tap_low,
                     **{name: (tap_high if name.endswith("p") else tap_low)
                        for name in ("a0p", "a0n", "a180p", "a180n", "b90p", "b90n", "b270p", "b270n")},
                     "buffer_inp": buffer_high, "buffer_inn": buffer_low},
    }
    outputs = {"stage": ("v(t1p,t1n)", "istage"), "interpolator": ("v(mixp,mixn)", "iinterp"),
               "buffer": ("v(oa)", "ibuffer"), "pump": ("v(pump_out)", "ipump")}
    lines += [".control", "set wr_vecnames", "set wr_singlescale"]
    for point, levels in points.items():
        lines += [f"alter v{name} = {level:.5f}" for name, level in levels.items()]
        for block, (output, source) in outputs.items():
            if block == "pump" and point == "switched":
                continue
            lines += [f"noise {output} {source} dec 10 1k 1g", "setplot noise1",
                      f"wrdata noise_{block}_{point} inoise_spectrum", "destroy all"]
    # The analyses share one reset, and ngspice's analysis time runs on across them, so the
    # deck prints it once, at the end.
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def bias_levels(run_folder, period):
    """Low, high and crossing levels of one side of a tap and of the interpolator output in
    the settled lane."""
    wave = measure.read_wrdata(os.path.join(run_folder, "settle"))
    last = wave["time"] > wave["time"][-1] - 2 * period
    levels = {}
    for name, single, differential in (("tap", "v(t1p)", "stage"), ("mix", "v(mixp)", "interpolator")):
        crossing = measure.crossings(wave["time"][last], wave[differential][last], 0.0, "both")
        if crossing.size == 0:
            raise measure.MeasureError(f"the {name} does not cross in the settled lane")
        levels[name] = (float(wave[single][last].min()), float(wave[single][last].max()),
                        float(np.interp(crossing, wave["time"], wave[single]).mean()))
    return levels


def read_noise(run_folder, block, point):
    data = measure.read_wrdata(os.path.join(run_folder, f"noise_{block}_{point}"), scale="frequency")
    if "inoise_spectrum" not in data:
        raise measure.MeasureError(f"noise_{block}_{point} has no inoise_spectrum")
    keep = data["frequency"] <= 1e8
    return jitter.fit_density(data["frequency"][keep], data["inoise_spectrum"][keep])


def jitter_rows(run_folder, vdd, fit):
    """Random jitter of a lane at the lock point of the highest input rate up to 800 MHz
    that the search locks, by source. An estimate."""
    for fin_mhz in np.arange(ISF_FIN_MHZ, 399.0, -10.0):
        selected = search.selected_lock(fit, fin_mhz)
        if selected is not None:
            break
    else:
        raise measure.MeasureError("no band locks from 400 to 800 MHz, so there is no lock point for the jitter estimate")
    band, vctrl = selected
    period = 1e-6 / fin_mhz
    run_spice(run_folder, "settle", settle_deck(band, vdd, vctrl, period))
    kicks, windows, cycles = kick_times(run_folder, vdd, period)
    run_spice(run_folder, "kicks", kick_deck(band, vdd, vctrl, kicks, cycles, period))
    shifts = sensitivities(run_folder, vdd, kicks, period)
    run_spice(run_folder, "noise", noise_deck(band, vdd, vctrl, bias_levels(run_folder, period)))

    blocks = {}
    for block, samples in shifts.items():
        rise = windows[block][1]
        offsets = np.array([offset for offset, _ in samples])
        isf = np.array([value for _, value in samples])
        noise = {point: read_noise(run_folder, block, point) for point in ("balanced", "switched")}
        chosen = [noise["balanced"] if abs(offset) <= rise else noise["switched"] for offset in offsets]
        blocks[block] = jitter.Sensitivity(period, float(offsets[1] - offsets[0]), isf,
                                           np.array([white for white, _ in chosen]),
                                           np.array([flicker for _, flicker in chosen]))
    pump_white, pump_flicker = read_noise(run_folder, "pump", "balanced")
    estimate = jitter.estimate(fin_mhz * 1e6, fit.loop_gain(band, vctrl), abs(fit.gain(band, vctrl)),
                               fit.capacitance, blocks["stage"], blocks["interpolator"],
                               blocks["buffer"], pump_white, pump_flicker, fit.reset)
    with open(os.path.join(run_folder, "jitter.json"), "w") as file:
        json.dump({"corner": fit.corner, "fin_mhz": float(fin_mhz), "band": band, "vctrl_v": vctrl,
                   "frequency_hz": list(estimate.frequency),
                   "sources": {source.name: {"density_s2_per_hz": list(source.density),
                                             "rms_ps": source.rms_ps(estimate.frequency),
                                             "budget_ps": source.budget_ps}
                               for source in estimate.sources},
                   "isf_s_per_c": {block: [list(pair) for pair in samples] for block, samples in shifts.items()}},
                  file, indent=1)
    measure.emit("rj_ps", estimate.total_ps())
    measure.emit("rj_fin_mhz", fin_mhz)
    for source in estimate.sources:
        measure.emit(f"rj_{source.name.replace(' ', '_')}_ps", source.rms_ps(estimate.frequency))


# agreement of model and transistors on a kick of vctrl

AGREE_FIN_MHZ = 800.0
STEP_PS = 40.0
FILL_CYCLES = 6
BEFORE_STEP_CYCLES = 4
# The largest difference of the two responses lies at the first edge after the kick at every
# corner, and 16 cycles after it the transistor response still carries a quarter to two fifths
# of its peak.
AFTER_STEP_CYCLES = 16
KICK_DELAY = 0.1e-9
KICK_WIDTH_AGREE = 350e-12
# Before the kick the two decks must give the same detector errors, to well under a picosecond.
PARTING_LIMIT = 0.2e-12
# A model started at lock exactly pairs each feedback edge with its own reference edge and
# runs away, so it starts just short of lock.
START_SHORT = -1e-12


def clock_edges(period):
    """Rising edges of the input, and the edge after which the kick comes."""
    count = FILL_CYCLES + BEFORE_STEP_CYCLES + AFTER_STEP_CYCLES + 2
    return 2e-9 + period * np.arange(count), FILL_CYCLES + BEFORE_STEP_CYCLES


def clock_source(period):
    """The loop's input clock through 100 ohm a side, its rising edges centred on
    clock_edges."""
    start = 2e-9 - 25e-12
    return (f"vckp ckp_source 0 pulse(0.4 0.8 {start:g} 50p 50p {period / 2 - 50e-12:g} {period:g})\n"
            f"vckn ckn_source 0 pulse(0.8 0.4 {start:g} 50p 50p {period / 2 - 50e-12:g} {period:g})\n"
            "rckp ckp_source ckp 100\nrckn ckn_source ckn 100\n")


def lock_level(fit, band, period, error=0.0):
    """vctrl at which the band's line delay is period + error, on the branch that the loop
    reaches from above. The curve turns over below VC_SRCH at the short bands, so the
    search runs down from VC_HI and takes the first crossing."""
    levels = np.linspace(fit.trip("vhi") + 0.1, fit.trip("vlo") - 0.1, 2000)
    delays = np.array([fit.delay(band, level) for level in levels])
    target = period + error
    longer = np.nonzero(delays >= target)[0]
    if longer.size == 0:
        return float(levels[-1])
    k = longer[0]
    if k == 0:
        return float(levels[0])
    fraction = (target - delays[k - 1]) / (delays[k] - delays[k - 1])
    return float(levels[k - 1] + fraction * (levels[k] - levels[k - 1]))


def kick_charge(fit, band, period):
    """Charge that steps the line delay by STEP_PS in the fitted model at its lock point."""
    level = lock_level(fit, band, period)
    # a band that cannot reach the period has no slope at its end, and gets a token kick
    return fit.capacitance * STEP_PS * 1e-12 / max(abs(fit.gain(band, level)), 0.1e-9)


def agree_deck(fit, vdd, kicked=True):
    """The whole IP at the band of the corner, started at its model lock point with the pump
    held off for FILL_CYCLES, then running, and kicked on vctrl BEFORE_STEP_CYCLES later. The
    deck without the kick is the same text with a kick of zero, so the two decks build the
    same matrix, take the same time steps and stay identical up to the kick. Returns the
    text, the input edges and the edge after which the kick comes."""
    period = 1e-6 / AGREE_FIN_MHZ
    edges, step_edge = clock_edges(period)
    name = "agree_kick" if kicked else "agree_no_kick"
    lines = [header("loop on transistors, kick of vctrl", solver="klu"), flip_flop()]
    lines += [f".include {ROOT}/ip/{cell}.sp" for cell in ("dll_line", "dll_core", "dll_top")]
    lines.append(clock_source(period))
    lines.append(f".param fin_mhz = {AGREE_FIN_MHZ:g}")
    lines.append(f".param period = {period:.6e}")
    band_override = os.environ.get("SIGNOFF_BAND")
    table = os.path.join(ROOT, "benches", "band_table.sp")
    if band_override:
        lines.append(f".param band = {int(float(band_override))}")
    elif os.path.exists(table):
        lines.append(f".include {table}")
    else:
        # without the band table, the sequencer's rule on the committed fit gives the band
        selected = search.selected_lock(fit, AGREE_FIN_MHZ)
        lines.append(f".param band = {selected[0] if selected else 4}")
    # each band starts at its model lock point and takes its own kick
    scale = 1.0 if kicked else 0.0
    for parameter, values in (("v_start", [lock_level(fit, band, period) for band in range(5)]),
                              ("i_kick", [scale * kick_charge(fit, band, period) / KICK_WIDTH_AGREE
                                          for band in range(5)])):
        choice = " : ".join(f"band == {band} ? {value:.6e}" for band, value in enumerate(values[:4]))
        lines.append(f".param {parameter} = {{{choice} : {values[4]:.6e}}}")
    lines.append(f".param t_enable = {edges[FILL_CYCLES] - period / 2:.6e}")
    lines.append(f".param t_kick = {edges[step_edge] + KICK_DELAY:.6e}")
    lines.append(f".param t_stop = {edges[-1] + period / 2:.6e}")
    lines.append(f".include {ROOT}/benches/flop_clock_pin.sp")
    lines.append(open(os.path.join(ROOT, "benches", "agree.sp")).read())
    saved = "v(xdut.xcore.c0) v(xdut.xcore.c4) v(vctrl) v(code2) v(code1) v(code0)"
    lines += [".tran {period/50} {t_stop}", ".control", "set wr_vecnames", "set wr_singlescale",
              "run", f"wrdata {name} {saved}", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines), edges, step_edge


def transistor_errors(run_folder, vdd, edges, name="agree_kick"):
    """Phase error at the detector for each input edge k: the c4 edge nearest to the c0
    edge that input edge k makes (the first c0 edge within a period of it), less that c0
    edge."""
    wave = measure.read_wrdata(os.path.join(run_folder, name))
    c0 = measure.crossings(wave["time"], wave["v(xdut.xcore.c0)"], vdd / 2, "rise")
    c4 = measure.crossings(wave["time"], wave["v(xdut.xcore.c4)"], vdd / 2, "rise")
    if c0.size < len(edges) // 2 or c4.size < len(edges) // 2:
        raise measure.MeasureError(f"the loop gave {c0.size} c0 and {c4.size} c4 edges for {len(edges)} input edges")
    period = 1e-6 / AGREE_FIN_MHZ
    errors = {}
    for index, edge in enumerate(edges):
        reference = c0[(c0 > edge) & (c0 < edge + period)]
        if reference.size == 0:
            continue
        nearest = c4[np.argmin(np.abs(c4 - reference[0]))]
        if abs(nearest - reference[0]) < 0.4 * period:
            errors[index] = nearest - reference[0]
    bits = [measure.logic_level(wave["time"], wave[f"v(code{k})"], wave["time"][-1], vdd)[0] for k in (2, 1, 0)]
    return errors, int(4 * bits[0] + 2 * bits[1] + bits[2])


def model_errors(fit, band, start_error, period, step_edge, kicked=True):
    """The model through the same sequence: pump off until input edge FILL_CYCLES, the kick
    after input edge step_edge, started with the transistors' error. Model reference edge
    n + 1 is input edge n."""
    analog = AnalogSide(fit, fin_mhz=1e-6 / period, vctrl=lock_level(fit, band, period, start_error))
    analog.edge_errors = []
    analog.advance(FILL_CYCLES + 0.5, band, preset=0, pump_en=0)
    kick = KICK_DELAY + KICK_WIDTH_AGREE / 2
    analog.advance(step_edge - FILL_CYCLES + 0.5 + kick / period, band, preset=0, pump_en=1)
    if kicked:
        analog.vctrl += kick_charge(fit, band, period) / fit.capacitance
    analog.advance(AFTER_STEP_CYCLES + 1, band, preset=0, pump_en=1)
    return {index - 1: error for index, error in analog.edge_errors}


def model_start_error(fit, band, period, error):
    """The error the model starts from: the transistors' own where its fitted curve reaches
    it, else START_SHORT short of lock. At ff_cold the transistor line is 94 ps shorter
    than the fit at the decks' vctrl, beyond the shortest delay that the fit measured, and
    a model held there at the end of its curve gave no response. Each response is taken
    about its own run without the kick, so the start errors drop out of the comparison."""
    reached = fit.delay(band, lock_level(fit, band, period, error)) - period
    return error if abs(reached - error) < 1e-12 else START_SHORT


def decay_per_cycle(values):
    """Per-cycle decay factor of a response from its peak on, by a straight-line fit of its
    log magnitude over the samples from two after the peak to where it falls below a tenth
    of the peak. NaN where fewer than four samples remain."""
    values = np.abs(np.asarray(values, dtype=float))
    peak = int(np.argmax(values))
    tail = values[peak + 2:]
    keep = np.nonzero(tail < 0.1 * values[peak])[0]
    tail = tail[:keep[0]] if keep.size else tail
    if tail.size < 4 or np.any(tail <= 0):
        return float("nan")
    return float(np.exp(np.polyfit(np.arange(tail.size), np.log(tail), 1)[0]))


def compare_kicks(measured, predicted, step_edge, last_edge):
    """The kick responses of transistors and model, each the kicked trajectory less the one
    without the kick, compared edge by edge after the kick. Returns the compared edges, both
    responses in seconds and the largest difference."""
    kicked, still = measured
    model_kicked, model_still = predicted
    # The detector error of input edge step_edge leaves the line just after the kick, which
    # reaches its last stage, so the comparison starts there and the parting check ends
    # before it.
    before = [k for k in range(FILL_CYCLES, step_edge) if k in kicked and k in still]
    parting = max((abs(kicked[k] - still[k]) for k in before), default=math.inf)
    if parting > PARTING_LIMIT:
        raise measure.MeasureError(f"the decks with and without the kick differ by {parting * 1e12:.3f} ps "
                                   "before it, so they did not start from one state")
    compared = [k for k in range(step_edge, last_edge)
                if k in kicked and k in still and k in model_kicked and k in model_still]
    if len(compared) < AFTER_STEP_CYCLES // 2:
        raise measure.MeasureError(f"only {len(compared)} cycles after the kick to compare")
    transistor = np.array([kicked[k] - still[k] for k in compared])
    model = np.array([model_kicked[k] - model_still[k] for k in compared])
    return compared, transistor, model, float(np.max(np.abs(transistor - model))), parting


def agree_rows(run_folder, vdd, fit):
    period = 1e-6 / AGREE_FIN_MHZ
    measured, bands = [], []
    for kicked in (True, False):
        text, edges, step_edge = agree_deck(fit, vdd, kicked)
        name = "agree_kick" if kicked else "agree_no_kick"
        run_spice(run_folder, name, text)
        errors, band = transistor_errors(run_folder, vdd, edges, name)
        measured.append(errors)
        bands.append(band)
    if bands[0] != bands[1]:
        raise measure.MeasureError(f"the decks ran in bands {bands[0]} and {bands[1]}")
    band = bands[0]
    if FILL_CYCLES not in measured[1]:
        raise measure.MeasureError("no phase error at the edge where the pump is enabled")
    start = model_start_error(fit, band, period, measured[1][FILL_CYCLES])
    predicted = [model_errors(fit, band, start, period, step_edge, kicked) for kicked in (True, False)]
    compared, transistor, model, worst, parting = compare_kicks(measured, predicted, step_edge, len(edges) - 1)

    with open(os.path.join(run_folder, "agree.csv"), "w") as file:
        file.write("edge,transistor_kick_ps,transistor_no_kick_ps,transistor_response_ps,"
                   "model_kick_ps,model_no_kick_ps,model_response_ps\n")
        for k in sorted(set(measured[0]) & set(measured[1]) & set(predicted[0]) & set(predicted[1])):
            row = [measured[0][k], measured[1][k], measured[0][k] - measured[1][k],
                   predicted[0][k], predicted[1][k], predicted[0][k] - predicted[1][k]]
            file.write(f"{k}," + ",".join(f"{value * 1e12:.3f}" for value in row) + "\n")
    worst_edge = compared[int(np.argmax(np.abs(transistor - model)))] - step_edge
    last = max(k for k in measured[1] if k in predicted[1])
    measure.emit("band", band)
    measure.emit("g_model", fit.loop_gain(band, lock_level(fit, band, period)))
    measure.emit("step_ps", STEP_PS)
    measure.emit("parting_ps", parting * 1e12)
    measure.emit("transistor_start_ps", measured[1][FILL_CYCLES] * 1e12)
    measure.emit("transistor_step_ps", float(np.max(np.abs(transistor))) * 1e12)
    measure.emit("model_step_ps", float(np.max(np.abs(model))) * 1e12)
    measure.emit("transistor_first_ps", float(transistor[1]) * 1e12)
    measure.emit("model_first_ps", float(model[1]) * 1e12)
    for name, response in (("transistor_decay", transistor), ("model_decay", model)):
        decay = decay_per_cycle(response)
        if math.isfinite(decay):
            measure.emit(name, decay)
    measure.emit("transistor_end_ps", measured[1][last] * 1e12)
    measure.emit("model_end_ps", predicted[1][last] * 1e12)
    measure.emit("step_error_edge", worst_edge)
    measure.emit("step_error_pct", 100 * worst / (STEP_PS * 1e-12))


def measure_line(run_folder, corner, vdd):
    fit = committed_fit(corner, vdd)
    periods = {band: line_periods(fit, band, vdd) for band in BANDS}
    with open(os.path.join(run_folder, "line_periods.json"), "w") as file:
        json.dump({str(band): periods[band] for band in BANDS}, file)
    for band in BANDS:
        run_spice(run_folder, f"line_{band}", line_deck(band, vdd, fit))


def measure_blocks(run_folder, vdd):
    run_spice(run_folder, "pump", pump_deck(vdd))
    run_spice(run_folder, "railmon", railmon_deck(vdd))
    run_spice(run_folder, "timing", timing_deck(vdd))
    run_spice(run_folder, "sampler", sampler_deck())


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def committed_fit(corner, vdd):
    """The committed fit of the corner, which must have been made at the run's supply."""
    fit = load_fit(corner)
    if fit.corner != corner or abs(fit.vdd - vdd) > 1e-3:
        raise measure.MeasureError(f"the committed fit of {corner} is for {fit.corner} at {fit.vdd} V, "
                                   f"not {corner} at {vdd} V")
    return fit


def line_rows(run_folder, corner, vdd):
    """The line's tuning curves from the run's own line decks against the committed fit's."""
    fresh = model_fit.line_section(run_folder, vdd)
    with open(os.path.join(run_folder, "line.json"), "w") as file:
        json.dump(fresh, file, indent=1)
    differences = model_fit.compare_line(fresh, committed_fit(corner, vdd).data["line"])
    for difference in differences:
        print(f"line_fit: line differs from the committed fit of {corner}: {difference}", file=sys.stderr)
    measure.emit("agrees", int(not differences))


def model_rows(fit_data, corner):
    committed_path = os.path.join(ROOT, "model", "fits", f"{corner}.json")
    agrees, differences = model_fit.agrees(fit_data, committed_path)
    for difference in differences:
        print(f"model: fit differs from {committed_path}: {difference}", file=sys.stderr)

    fit = Fit(fit_data)
    lock = search.worst_lock_time(fit)
    measure.emit("lock_time_us", lock.time_us)
    measure.emit("lock_time_fin_mhz", lock.fin_mhz)
    loop_gain = search.loop_gain_extremes(fit)
    measure.emit("bw_ratio", loop_gain.bw_ratio)
    measure.emit("g_min", loop_gain.g_min)
    measure.emit("g_max", loop_gain.g_max)
    measure.emit("fit_agrees", int(agrees))


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "line_fit", "agree"):
        raise measure.MeasureError("usage: loop_model.py model|line_fit|agree")
    run_folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name in ("run.log", "deck_cpu.txt"):
        open(os.path.join(run_folder, name), "w").close()

    # The line decks run in the line_fit bench, which holds their curves to the committed fit.
    # The model and agree benches take the line from the committed fit, so that a fault in the
    # other blocks reruns only their decks.
    if sys.argv[1] == "model":
        measure_blocks(run_folder, vdd)
        line = committed_fit(corner, vdd).data["line"]
        fit = model_fit.build(run_folder, corner, vdd, float(os.environ["SIGNOFF_TEMP"]), line)
        with open(os.path.join(run_folder, "fit.json"), "w") as file:
            json.dump(fit, file, indent=1)
        model_rows(fit, corner)
        jitter_rows(run_folder, vdd, Fit(fit))
    elif sys.argv[1] == "line_fit":
        measure_line(run_folder, corner, vdd)
        line_rows(run_folder, corner, vdd)
    else:
        agree_rows(run_folder, vdd, committed_fit(corner, vdd))
    measure.emit("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"loop_model: {error}", file=sys.stderr)
        sys.exit(1)
