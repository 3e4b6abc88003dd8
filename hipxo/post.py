"""Figures of the HIPXO benches from the raw files that their decks write.

Run as `python -m hipxo.post BENCH` from the project root after signoff has run the deck;
the run folder is $SIGNOFF_DIR. Each figure is printed as `name = value`.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hipxo import extracted, loop, measure, rawfile

R_MOTIONAL = 80.0  # the bench crystal's rm

# series resonance of the bench crystal of each range (benches/crystal.sp)
CRYSTALS = {0: 50e6, 1: 25e6}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasurementError(f"{name} is not set")
    return value


def run_folder():
    return Path(environment("SIGNOFF_DIR"))


def supply():
    return float(environment("SIGNOFF_VDD"))


def crystal_frequency():
    """The bench crystal's frequency at the run's range. signoff sets SIGNOFF_RANGE for the rows
    that name a range, and the decks' own default is range 0."""
    value = os.environ.get("SIGNOFF_RANGE", "0")
    for number, frequency in CRYSTALS.items():
        try:
            if float(value) == number:
                return frequency
        except ValueError:
            break
    raise measure.MeasurementError(f"SIGNOFF_RANGE is {value!r}, not one of {sorted(CRYSTALS)}")


def plot(name, kind=None):
    plots = rawfile.read(run_folder() / name)
    if kind:
        plots = [p for p in plots if p.name.lower().startswith(kind)]
    if not plots:
        raise measure.MeasurementError(f"{name} holds no {kind} plot")
    return plots[-1]


def show(name, value):
    if not np.isfinite(value):
        raise measure.MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def arm_resistance(ac, f_crystal):
    """rneg_ohm of the rneg deck's ac plot: the arm's voltage per unit current of iarm."""
    arm = rawfile.vector(ac, "v(e)") - rawfile.vector(ac, "v(xi)")
    return measure.negative_resistance(ac.scale.real, arm, np.ones_like(arm), f_crystal)


def rneg():
    ac = plot("rneg.raw", "ac")
    freq, f_crystal = ac.scale.real, crystal_frequency()
    v = rawfile.vector
    show("rneg_ohm", arm_resistance(ac, f_crystal))
    gm, lag = measure.transconductance(freq, v(ac, "i(vsense)"), v(ac, "v(drive)"), f_crystal)
    show("gm_ms", gm * 1e3)
    show("gm_lag_deg", lag)
    show("rout_ohm", measure.output_resistance(freq, v(ac, "v(xor)"), np.ones(freq.size), f_crystal))

    # hipxo_cload's own capacitance at each pin, at the run's range
    w = 2 * np.pi * f_crystal
    for name, current in (("c1_load_pf", "i(vxic)"), ("c2_load_pf", "i(vxoc)")):
        show(name, -measure.value_at(freq, v(ac, current), f_crystal).imag / w * 1e12)

    # xi-to-xo capacitance of the drawn blocks on both pins, which adds to the crystal's c0
    cells = run_folder() / "cells.spice"
    drawn = [name for name in ("hipxo_core", "hipxo_cload", "hipxo_fastbias")
             if extracted.has_subcircuit(cells, name) and extracted.is_extracted(cells, name)]
    if drawn:
        show("xi_xo_ff", sum(extracted.capacitance(cells, "xi", "xo", name) for name in drawn) * 1e15)


def variant(deck, params):
    """The run's deck with some .param values set, and its .control block cut out."""
    netlist = deck.read_text()
    start, stop = netlist.lower().find(".control"), netlist.lower().find(".endc")
    if start < 0 or stop < 0:
        raise measure.MeasurementError(f"{deck} has no .control block")
    netlist = netlist[:start] + "{control}" + netlist[stop + len(".endc"):]
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\b.*\b{name}\s*=\s*)(\S+)", re.M | re.I)
        netlist, count = pattern.subn(lambda match: match.group(1) + f"{value:.12g}", netlist)
        if count != 1:
            raise measure.MeasurementError(f"{deck} sets .param {name} {count} times, 1 expected")
    return netlist


def ngspice(folder, name):
    """Runs folder/NAME.sp in batch mode, keeps its output in NAME.log and returns it. A run that
    fails, or prints no analysis time (its rusage line), is an error."""
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Total analysis time" not in log:
        raise measure.MeasurementError(f"ngspice failed on {Path(folder) / name}.sp, see {name}.log")
    return log


def rerun(deck, name, netlist, control):
    """Runs netlist with the given .control lines in the run folder, as NAME.sp."""
    deck.with_name(f"{name}.sp").write_text(
        netlist.replace("{control}", "\n".join([".control"] + control + ["rusage time", ".endc"])))
    ngspice(deck.parent, name)


def loop_gain(voltage, current):
    v = rawfile.vector
    return loop.tian_loop_gain(v(voltage, "v(probe)"), v(voltage, "i(vinject)"),
                               v(current, "v(probe)"), v(current, "i(vinject)"))


def loop_simulator(deck, known_freq, known_T):
    """simulate(freqs) for loop.refine: takes points of the deck's own sweep where it has them
    and reruns the run's deck at single frequencies for the others.

    Each ac command solves the operating point again, and the loop's needs gmin stepping. The
    reruns therefore carry a nodeset on every node from one operating point of the same netlist,
    from which Newton converges at once.
    """
    netlist = variant(deck, {})
    rounds = [0]
    seeded = []

    def simulate(freqs):
        index = np.clip(np.searchsorted(known_freq, freqs), 0, known_freq.size - 1)
        known = np.isclose(known_freq[index], freqs, rtol=1e-9)
        T = np.empty(freqs.size, dtype=complex)
        T[known] = known_T[index[known]]
        if not np.all(known):
            T[~known] = single_frequencies(freqs[~known])
        return T

    def seeded_netlist():
        if not seeded:
            rerun(deck, "refine_op", netlist, ["op", "write refine_op.raw"])
            plots = [p for p in rawfile.read(deck.with_name("refine_op.raw"))
                     if p.name.lower().startswith("operating")]
            if len(plots) != 1:
                raise measure.MeasurementError(f"refine_op.raw holds {len(plots)} operating points")

            # device-internal nodes (name#node) take no nodeset
            nodesets = []
            for name in plots[0].variables:
                node = re.fullmatch(r"v\(([^#()]+)\)", name)
                if node:
                    value = rawfile.vector(plots[0], name).real[0]
                    nodesets.append(f".nodeset v({node.group(1)})={value:.12g}")
            if not nodesets:
                raise measure.MeasurementError("refine_op.raw holds no node voltage")
            seeded.append(netlist.replace("{control}", "\n".join(nodesets) + "\n{control}"))
        return seeded[0]

    def single_frequencies(freqs):
        rounds[0] += 1
        name = f"refine{rounds[0]}"
        lines = []
        for run, (voltage, current) in enumerate(((1, 0), (0, 1))):
            lines += [f"alter vinject acmag={voltage}", f"alter iinject acmag={current}"]
            for chunk in range(0, len(freqs), 40):
                values = " ".join(f"{f:.12e}" for f in freqs[chunk:chunk + 40])
                lines += [f"foreach f {values}", "ac lin 1 $f $f",
                          f"write {name}_{run}.raw v(probe) i(vinject)", "end"]
        rerun(deck, name, seeded_netlist(), ["set appendwrite"] + lines)
        voltage = rawfile.read(deck.with_name(f"{name}_0.raw"))
        current = rawfile.read(deck.with_name(f"{name}_1.raw"))
        if len(voltage) != len(freqs) or len(current) != len(freqs):
            raise measure.MeasurementError(f"{name}: {len(voltage)} and {len(current)} plots "
                                           f"for {len(freqs)} frequencies")
        simulated = np.array([p.scale.real[0] for p in voltage])
        if not np.allclose(simulated, freqs, rtol=1e-9):
            raise measure.MeasurementError(f"{name}: frequencies came back out of order")
        return np.array([complex(loop_gain(a, b)[0]) for a, b in zip(voltage, current)])

    return simulate


def loop_bench():
    voltage, current = plot("loop_voltage.raw", "ac"), plot("loop_current.raw", "ac")
    coarse, f_crystal = voltage.scale.real, crystal_frequency()
    simulate = loop_simulator(run_folder() / "run.sp", coarse, loop_gain(voltage, current))

    # refine each side of the crystal band from the deck's own grid points
    band = 0.01 * f_crystal
    below, above = coarse[coarse < f_crystal - band], coarse[coarse > f_crystal + band]
    freq, gain = [], []
    for side in (below, above):
        if side.size < 2:
            raise measure.MeasurementError("the loop sweep has too few points beside the crystal band")
        f, T = loop.refine(simulate, side[0], side[-1], side.size, max_step_deg=5.0,
                           max_rounds=6, max_points=4000)
        freq.append(f)
        gain.append(T)
    freq, T = np.concatenate(freq), np.concatenate(gain)
    db, at, kind = loop.parasitic_figure(freq, T, f_crystal)
    show("parasitic_db", db)
    show("parasitic_mhz", at / 1e6)
    print(f"parasitic_kind: {kind}, {freq.size} frequencies")


def transient(name, t_stop):
    tran = plot(name, "transient")
    t = tran.scale.real
    if t[-1] < t_stop * (1 - 1e-6):
        raise measure.MeasurementError(f"{name} stops at {t[-1]:g} s, before {t_stop:g} s")
    return tran, t


def duty():
    vdd = supply()
    tran, t = transient("duty.raw", 215 / crystal_frequency())
    v = lambda name: rawfile.vector(tran, name).real
    clk = v("v(clk)")
    cycles = 200
    rises = measure.last_periods(t, clk, vdd, cycles)
    t0, t1 = rises[0], rises[-1]
    show("duty_pct", measure.duty_cycle(t, clk, vdd, cycles))
    show("freq_mhz", measure.frequency(t, clk, vdd, cycles) / 1e6)
    show("power_mw", measure.average_power(t, -v("i(vdd)"), vdd, t0, t1) * 1e3)
    show("xi_peak_mv", measure.amplitude(t, v("v(xi)"), t0, t1) * 1e3)

    # crystal drive; rneg_large_ohm equals -rm once the amplitude has settled
    arm = v("i(l.xxtal.lm)")
    show("drive_uw", R_MOTIONAL * measure.mean(t, arm ** 2, t0, t1) * 1e6)
    show("im_peak_ma", measure.amplitude(t, arm, t0, t1) * 1e3)
    show("rneg_large_ohm", measure.large_signal_resistance(t, v("v(xi)") - v("v(xxtal.e)"), arm, t0, t1))

    # supply current, and the bias's share from its device currents; the core may be extracted,
    # where its devices have other names
    total = measure.mean(t, -v("i(vdd)"), t0, t1)
    bias = sum(measure.mean(t, v(f"i(@n.xdut.xbias.xmp{k}.nsg13_lv_pmos[ids])"), t0, t1) for k in (1, 2))
    show("idd_ma", total * 1e3)
    show("idd_bias_ma", abs(bias) * 1e3)

    # ripple of the bias branch carried back from the headers
    _, branch = measure.window(t, np.abs(v("i(@n.xdut.xbias.xmp2.nsg13_lv_pmos[ids])")), t0, t1)
    show("ibias_ripple_pct", 100 * (branch.max() - branch.min()) / branch.mean())

    # bottom plates of the switched load units, which swing with the pins while their switches
    # are off; the switches' junctions must stay reverse biased
    plates = [measure.window(t, v(f"v(xdut.xcload.{plate})"), t0, t1)[1] for plate in ("p1", "p2")]
    show("plate_min_mv", min(plate.min() for plate in plates) * 1e3)
    show("plate_max_mv", max(plate.max() for plate in plates) * 1e3)


def run():
    vdd = supply()
    tran, t = transient("run.raw", 24e-6)
    v = lambda name: rawfile.vector(tran, name).real
    clk, clk_raw = v("v(clk)"), v("v(xdut.clk_raw)")
    show("release_cycles", measure.release_cycles(t, clk_raw, clk, vdd))

    # the off units' plates start from vss at enable, and their divider's mid point at release
    release = measure.crossings(t, clk, vdd / 2, rising=True)[0]
    for node in ("p1", "p2", "mid"):
        level = measure.mean(t, v(f"v(xdut.xcload.{node})"), release - 20e-9, release)
        show(f"{node}_at_release_mv", level * 1e3)
    show("glitches", measure.glitches(t, clk, vdd, 1 / 50e6))
    first = measure.full_swing_rising_edges(t, clk_raw, vdd)[0]
    enable = measure.crossings(t, v("v(en)"), vdd / 2, rising=True)[0]
    show("first_edge_us", (first - enable) * 1e6)
    show("xi_peak_mv", measure.amplitude(t, v("v(xi)"), t[-1] - 1e-6, t[-1]) * 1e3)


def period_duties(t, v, vdd, periods):
    """Duty of each of the first `periods` periods of v, in %, between rising vdd/2 edges."""
    rises = measure.crossings(t, v, vdd / 2, rising=True)
    falls = measure.crossings(t, v, vdd / 2, rising=False)
    if rises.size < periods + 1:
        raise measure.MeasurementError(f"{rises.size} rising edges, {periods + 1} needed")
    duties = []
    for start, stop in zip(rises[:periods], rises[1:periods + 1]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise measure.MeasurementError(f"{inside.size} falling edges in the period at {start:g} s")
        duties.append(100 * (inside[0] - start) / (stop - start))
    return np.array(duties)


def grow():
    vdd = supply()

    # the deck stops 1.1 us after ready rises, and period_duties checks that 51 clk rises are in
    tran = plot("grow.raw", "transient")
    t = tran.scale.real
    v = lambda name: rawfile.vector(tran, name).real
    xi, clk_raw, clk = v("v(xi)"), v("v(clk_raw)"), v("v(clk)")
    if not measure.crossings(t, v("v(ready)"), vdd / 2, rising=True).size:
        raise measure.MeasurementError(f"ready never rose within {t[-1]:g} s")
    first = measure.crossings(t, clk_raw, vdd / 2, rising=True)[0]
    duty = period_duties(t, clk, vdd, 50)
    show("xi_first_edge_mv", measure.amplitude(t, xi, first - 20e-9, first) * 1e3)
    show("glitches", measure.glitches(t, clk, vdd, 1 / 50e6))
    show("duty_min_pct", duty.min())
    show("duty_max_pct", duty.max())
    show("first_edge_us", first * 1e6)


def stop_times(t, en, on, clk, vdd):
    """(en falling, on falling after it, end of the last clk pulse) of a stop run, in seconds, at
    vdd/2. The last pulse may have ended before en fell. A run in which en never falls, on stays
    high after it or clk is not low at its end is an error."""
    falls = measure.crossings(t, en, vdd / 2, rising=False)
    if not falls.size:
        raise measure.MeasurementError("en never falls")
    offs = measure.crossings(t, on, vdd / 2, rising=False)
    offs = offs[offs > falls[0]]
    if not offs.size:
        raise measure.MeasurementError(f"on does not fall after en falls at {falls[0]:g} s")
    if clk[-1] > 0.1 * vdd:
        raise measure.MeasurementError("clk is not low at the end of the run")
    ends = measure.crossings(t, clk, vdd / 2, rising=False)
    if not ends.size:
        raise measure.MeasurementError("clk never falls")
    return falls[0], offs[0], ends[-1]


def reference_edge(t, clk_raw, vdd, period, earliest, latest):
    """The last full-swing rising edge of clk_raw after earliest that has a whole period and 1 ns
    after it before latest."""
    edges = measure.full_swing_rising_edges(t, clk_raw, vdd)
    edges = edges[(edges > earliest) & (edges + period + 1e-9 < latest)]
    if not edges.size:
        raise measure.MeasurementError(f"no full-swing clk_raw edge from {earliest:g} s to {latest:g} s less a period")
    return edges[-1]


def analysis_seconds(log):
    """ngspice's CPU time of a run, from the rusage line of its log."""
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", Path(log).read_text())
    if len(found) != 1:
        raise measure.MeasurementError(f"{log} holds {len(found)} analysis times, 1 expected")
    return float(found[0])


def disable():
    vdd, period = supply(), crystal_frequency() ** -1
    folder = run_folder()
    deck = folder / "run.sp"

    # the deck's own run has en falling at 200 ns; its clk_raw edges before then place the others.
    # The kick ends at 100 ns, and the bench's first clk pulse, from the operating point, may be
    # short, so glitches are counted from 100 ns and the reference edge comes 20 ns later or more.
    fixed = plot("disable_fixed.raw", "transient")
    t = fixed.scale.real
    v = lambda vector: rawfile.vector(fixed, vector).real
    t_fixed, t_kick = 200e-9, 100e-9
    driver = measure.crossings(t, v("v(en)"), vdd / 2, rising=False)[0] - (t_fixed + 25e-12)
    edge = reference_edge(t, v("v(xdut.clk_raw)"), vdd, period, t_kick + 20e-9, t_fixed)

    # en at the pin falls about a rising edge of clk_raw (the synchroniser's window) and at four
    # phases across the period, then two short low pulses; the driver's delay is taken off t_fall
    offsets = {"edge_before": -0.3e-9, "edge": 0, "edge_after": 0.3e-9, "quarter": period / 4,
               "half": period / 2, "three_quarter": 3 * period / 4}
    stops = [(name, edge + offset - driver, None) for name, offset in offsets.items()]
    pulses = [("pulse10ns", edge + 7e-9 - driver, 10e-9), ("pulse70ns", edge + 7e-9 - driver, 70e-9)]

    # a stop ends 4.5 periods after en at most, so a stop run ends 60 ns after that; a pulse run
    # ends once fb has risen at the restart, within 3 us
    for name, t_fall, t_low in stops + pulses:
        if t_low is None:
            control = [f"tran 100p {t_fall + 4.5 * period + 60e-9:.6g} 0 0.5n"]
        else:
            control = [f"stop when v(xdut.fb) > {0.9 * vdd:.6g} when time > {t_fall:.6g}",
                       f"tran 100p {t_fall + 3e-6:.6g} 0 0.5n"]
        netlist = variant(deck, {"t_fall": t_fall, "t_low": 1.0 if t_low is None else t_low})
        rerun(deck, f"disable_{name}", netlist, [
            "save v(clk) v(en) v(xdut.clk_raw) v(xdut.release) v(xdut.on) v(xdut.fb)", *control,
            f"write disable_{name}.raw"])

    total, seconds = 0, 0.0
    for name, _, t_low in [("fixed", t_fixed, None)] + stops + pulses:
        tran = plot(f"disable_{name}.raw", "transient")
        t = tran.scale.real
        v = lambda vector: rawfile.vector(tran, vector).real
        clk, on = v("v(clk)"), v("v(xdut.on)")
        fall, off, clk_end = stop_times(t, v("v(en)"), on, clk, vdd)
        if t_low is None and t[-1] < off + 30e-9:
            raise measure.MeasurementError(f"{name}: the run ends {(t[-1] - off) * 1e9:.3g} ns after on falls, 30 ns needed")
        raw_edges = measure.crossings(t, v("v(xdut.clk_raw)"), vdd / 2, rising=True)
        nearest = raw_edges[np.argmin(np.abs(raw_edges - fall))]
        count = measure.glitches(t, clk, vdd, period, t_kick)
        rises = measure.crossings(t, clk, vdd / 2, rising=True)
        show(f"offset_ns_{name}", (fall - nearest) * 1e9)
        show(f"en_to_on_ns_{name}", (off - fall) * 1e9)
        show(f"en_to_clk_end_ns_{name}", (clk_end - fall) * 1e9)
        show(f"glitches_{name}", count)
        show(f"pulses_after_en_{name}", np.sum(rises > fall))

        # a short pulse is a full stop: on rises again only once en is back, and fb with it
        if t_low is not None:
            restarts = measure.crossings(t, on, vdd / 2, rising=True)
            restarts = restarts[restarts > off]
            fb_rises = measure.crossings(t, v("v(xdut.fb)"), vdd / 2, rising=True)
            if not restarts.size or restarts[0] < fall + t_low:
                raise measure.MeasurementError(f"{name}: on does not rise again after en returns")
            if not np.any(fb_rises >= restarts[0] - 1e-9):
                raise measure.MeasurementError(f"{name}: no fb pulse at the restart")
            show(f"restart_ns_{name}", (restarts[0] - fall) * 1e9)

        log = folder / ("run.log" if name == "fixed" else f"disable_{name}.log")
        cpu = analysis_seconds(log)
        print(f"cpu {name}: {cpu:.1f} s for {t[-1] * 1e9:.0f} ns")
        total += count
        seconds += cpu
    print(f"cpu all runs: {seconds:.1f} s")
    show("glitches", total)


def wake():
    vdd = supply()
    deck = run_folder() / "run.sp"
    tran, t = transient("wake.raw", 3.1e-6)
    v = lambda vector: rawfile.vector(tran, vector).real
    xi, ibias = v("v(xi)"), np.abs(v("i(@n.xdut.xbias.xmp2.nsg13_lv_pmos[ids])"))
    enable = measure.crossings(t, v("v(en)"), vdd / 2, rising=True)[0]
    fb_start = measure.crossings(t, v("v(xdut.fb)"), vdd / 2, rising=True)[0]
    fb_stop = measure.crossings(t, v("v(xdut.fb)"), vdd / 2, rising=False)[0]

    # final bias: operating point with en high
    rerun(deck, "wake_op", variant(deck, {"enable_at_start": 1}), ["op", "write wake_op.raw v(xi)"])
    xi_final = rawfile.vector(plot("wake_op.raw", "operating"), "v(xi)").real[0]

    xi_2us = np.interp(enable + 2e-6, t, xi)
    show("bias_err_pct", 100 * abs(xi_2us - xi_final) / xi_final)
    show("ibias_err_pct", 100 * abs(np.interp(enable + 1e-6, t, ibias) - ibias[-1]) / ibias[-1])
    show("xi_final_mv", xi_final * 1e3)
    show("fb_ns", (fb_stop - fb_start) * 1e9)
    show("ibias_ua", ibias[-1] * 1e6)


def squarer():
    vdd = supply()
    tran, t = transient("squarer.raw", 2.3e-6)
    v = lambda vector: rawfile.vector(tran, vector).real
    out = v("v(clk_raw)")
    enable = measure.crossings(t, v("v(on)"), vdd / 2, rising=True)[0]
    period = 1 / 50e6

    # an edge in the last half period may not have reached the rail when the run stops
    rises = measure.crossings(t, out, vdd / 2, rising=True)
    rises = rises[rises < t[-1] - period / 2]
    full = measure.full_swing_rising_edges(t, out, vdd)

    # start: the first full-swing edge from which every edge is full swing, a period apart
    start = None
    for k in range(rises.size - 10, -1, -1):
        edge = rises[k]
        steady = np.all(np.isin(rises[k:], full))
        spacing = np.diff(rises[k:]) / period
        if not (steady and np.all(np.abs(spacing - 1) < 0.1)):
            break
        start = edge
    if start is None:
        raise measure.MeasurementError("clk_raw never settles to full-swing periods")
    show("start_us", (start - enable) * 1e6)

    # supply current, input amplitude and duty from the start to the last edge; at 50 mV the
    # duty follows the trip stage's offset
    show("squarer_ua", measure.average_power(t, -v("i(vdd)"), vdd, start, rises[-1]) / vdd * 1e6)
    show("xi_peak_mv", measure.amplitude(t, v("v(xi)"), start, rises[-1]) * 1e3)
    times, values = measure.window(t, out, start - period / 4, rises[-1] + period / 4)
    show("duty_pct", measure.duty_cycle(times, values, vdd, np.sum(rises >= start) - 1))


def restart():
    vdd, period = supply(), crystal_frequency() ** -1
    deck = run_folder() / "run.sp"
    tran = plot("restart.raw", "transient")
    t = tran.scale.real
    v = lambda vector: rawfile.vector(tran, vector).real
    en, on, fb, xi = v("v(en)"), v("v(xdut.on)"), v("v(xdut.fb)"), v("v(xi)")

    fall = measure.crossings(t, en, vdd / 2, rising=False)
    back = measure.crossings(t, en, vdd / 2, rising=True)
    if not fall.size or not back.size:
        raise measure.MeasurementError("en does not fall and return")
    fall, back = fall[0], back[back > fall[0]][0]
    window = back + 2e-6
    if t[-1] < window + period:
        raise measure.MeasurementError(f"restart.raw stops at {t[-1]:g} s, before {window + period:g} s")

    # on falls once the clock is quiet, then rises again after the minimum off time
    offs = measure.crossings(t, on, vdd / 2, rising=False)
    offs = offs[offs > fall]
    if not offs.size:
        raise measure.MeasurementError("on does not fall after en falls")
    rises = measure.crossings(t, on, vdd / 2, rising=True)
    rises = rises[rises > offs[0]]
    if not rises.size:
        raise measure.MeasurementError("on does not rise again after en returns")
    show("restart_ns", (rises[0] - fall) * 1e9)
    show("restart_delay_ns", (rises[0] - max(back, offs[0])) * 1e9)

    # fb at the restart, and a full stop: release stays low for the new count
    fb_rises = measure.crossings(t, fb, vdd / 2, rising=True)
    fb_rises = fb_rises[fb_rises >= rises[0] - 1e-9]
    fb_falls = measure.crossings(t, fb, vdd / 2, rising=False)
    if not fb_rises.size or not np.any(fb_falls > fb_rises[0]):
        raise measure.MeasurementError("no whole fb pulse at the restart")
    fb_end = fb_falls[fb_falls > fb_rises[0]][0]
    show("fb_ns", (fb_end - fb_rises[0]) * 1e9)
    show("fb_end_us", (fb_end - back) * 1e6)
    if v("v(xdut.release)")[-1] > vdd / 2:
        raise measure.MeasurementError("release is high at the end of the run, so the count did not restart")

    # xi's mean 2 us after en returns against the operating point with en high
    rerun(deck, "restart_op", variant(deck, {}), ["op", "write restart_op.raw v(xi)"])
    xi_op = rawfile.vector(plot("restart_op.raw", "operating"), "v(xi)").real[0]
    xi_after = measure.mean(t, xi, window, window + period)
    show("bias_err_pct", 100 * abs(xi_after - xi_op) / xi_op)
    show("xi_op_mv", xi_op * 1e3)
    show("xi_mv", xi_after * 1e3)
    show("xi_before_mv", measure.mean(t, xi, fall - period, fall) * 1e3)
    print(f"cpu: {analysis_seconds(run_folder() / 'run.log'):.1f} s")


BENCHES = {"rneg": rneg, "loop": loop_bench, "duty": duty, "run": run, "grow": grow,
           "disable": disable, "wake": wake, "squarer": squarer, "restart": restart}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python -m hipxo.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except measure.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
