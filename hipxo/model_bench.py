"""The model bench: block simulations at signoff's corner and range, then the oscillator model.

Run by signoff as a command bench from the project root. The decks in benches/ are written into
$SIGNOFF_DIR with the corner's header and netlist, simulated there, and read back.
"""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from hipxo import measure, model, post, rawfile
from hipxo.post import environment, show

ROOT = Path(__file__).resolve().parent.parent
PORTS = ("xi", "a", "b", "xo")

# the wake row holds the bias within 5% of its end value 2 us after enable, and the qualify row
# bounds the release at 1024 counted cycles and four more for the synchroniser and clock gate
T_WAKE = 2e-6
QUALIFY_CYCLES = 1024 + 4
OFFSET = 1e3


def deck_lines(name, title=True):
    """benches/NAME.sp without its title line and its cell includes, other includes of benches/
    inlined (an included file has no title line)."""
    lines = []
    for line in (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1 if title else 0:]:
        include = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        if include and include.group(1).startswith("../cells/"):
            continue
        lines += deck_lines(Path(include.group(1)).stem, title=False) if include else [line]
    return lines


def write_deck(name, folder, header, netlist, values=None):
    """Writes benches/NAME.sp into folder with the corner's header and netlist in place of its cell
    includes, and with the given values in its `.param NAME=` and `let NAME =` lines."""
    body = deck_lines(name)
    for key, value in (values or {}).items():
        pattern = re.compile(rf"^(\s*(?:\.param\s+{key}\s*=|let\s+{key}\s*=)\s*)\S+\s*$", re.I)
        found = [k for k, line in enumerate(body) if pattern.match(line)]
        if not found:
            raise measure.MeasurementError(f"benches/{name}.sp has no .param or let line for {key}")
        for k in found:
            body[k] = pattern.sub(lambda match: match.group(1) + f"{value:.9g}", body[k])
    title = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[0]
    path = folder / f"{name}.sp"
    path.write_text("\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n")
    return path


def simulate(name, folder, header, netlist, values=None):
    write_deck(name, folder, header, netlist, values)
    return post.ngspice(folder, name)


def plots(folder, name, count):
    found = rawfile.read(folder / name)
    if len(found) != count:
        raise measure.MeasurementError(f"{name} holds {len(found)} plots, {count} expected")
    return found


def at(plot, vector, freq):
    f = plot.scale.real
    k = np.argmin(np.abs(f - freq))
    if abs(f[k] - freq) > 1e-6 * freq:
        raise measure.MeasurementError(f"{plot.name} has no point at {freq:g} Hz")
    return complex(rawfile.vector(plot, vector)[k])


def admittances(folder, name, freq):
    """Core admittances Y[node, driven] at xi, a, b, xo, and the loads' two-port at xi, xo."""
    driven = plots(folder, name, 4)
    core = np.array([[-at(p, f"i(v{node})", freq) for p in driven] for node in PORTS])
    load = np.array([[-at(p, f"i(v{node}l)", freq) for p in (driven[0], driven[3])] for node in ("xi", "xo")])
    return core, load


def ticf(y):
    xi, a, b, xo = range(4)
    yf = -y[a, b]
    y_bias = -y[xi, xo]
    return model.Ticf(gm1=y[a, xi], gm2=y[b, a] + yf, gm3=y[xo, b], ya=y[a, a] - yf, yb=y[b, b] - yf,
                      yf=yf, y_in=y[xi, xi] - y_bias, y_out=y[xo, xo] - y_bias, y_bias=y_bias)


def fundamental(t, v, freq, periods):
    """Complex amplitude at freq over the last whole periods of a waveform."""
    t0 = t[-1] - periods / freq
    if t[0] > t0 + 1e-15:
        raise measure.MeasurementError(f"the waveform is shorter than {periods} periods")
    grid = np.linspace(t0, t[-1], periods * 400, endpoint=False)
    return 2 * np.mean(np.interp(grid, t, v) * np.exp(-2j * np.pi * freq * grid))


def core_current(log, name):
    """The core's supply current printed by a deck; a core that draws none is not running."""
    match = re.search(r"^idd_core_ma\s*=\s*(\S+)", log, re.M)
    if not match:
        raise measure.MeasurementError(f"the {name} deck prints no idd_core_ma")
    current = float(match.group(1))

    # an unpowered deck draws leakage only; a weak but powered core is the model's to judge, as a
    # reference a decade off leaves 20 uA to 90 uA there
    if not current > 1e-3:
        raise measure.MeasurementError(f"the core draws {current:g} mA in the {name} deck, so it is not running")
    return current


def operating_point(log, node):
    match = re.search(rf"^v\({node}\)\s*=\s*(\S+)", log, re.M)
    if not match:
        raise measure.MeasurementError(f"the log prints no operating point at {node}")
    return float(match.group(1))


def large_signal(folder, core, freq):
    """Amplitude at xi and the core's transconductance at the fundamental, with the small-signal
    output admittance taken out of the current into xo."""
    amplitude, gm = [], []
    for plot in plots(folder, "model_gm.raw", 12):
        t = plot.scale.real
        v_in = fundamental(t, rawfile.vector(plot, "v(xi)").real, freq, 2)
        v_out = fundamental(t, rawfile.vector(plot, "v(xo)").real, freq, 2)
        i_out = -fundamental(t, rawfile.vector(plot, "i(vsigo)").real, freq, 2)
        amplitude.append(abs(v_in))
        gm.append((i_out - (core.y_out + core.y_bias) * v_out) / v_in + core.y_bias)
    amplitude, gm = np.array(amplitude), np.array(gm)
    if np.any(np.diff(amplitude) <= 0):
        raise measure.MeasurementError("the drive's amplitudes at xi do not rise step by step")
    return amplitude, gm


def squarer_threshold(folder, vdd, freq):
    plot = plots(folder, "model_threshold.raw", 1)[0]
    t = plot.scale.real
    full = measure.full_swing_rising_edges(t, rawfile.vector(plot, "v(clk_raw)").real, vdd)
    if full.size == 0:
        raise measure.MeasurementError("the squarer gives no full-swing edge under the growing sine")
    period = 1 / freq
    return measure.amplitude(t, rawfile.vector(plot, "v(xi)").real, full[0] - period, full[0])


def noise(folder, log, freq):
    solver = re.search(r"Matrix solver:\s*\n\s*(\S+)", log)
    if not solver or solver.group(1).lower() != "sparse":
        raise measure.MeasurementError("the noise deck did not run on the sparse solver")

    # rppd and rhigh must make their thermal noise, 4kT Re(Z)
    ac = plots(folder, "model_noise_ac.raw", 1)[0]
    kt = model.BOLTZMANN * (float(environment("SIGNOFF_TEMP")) + 273.15)
    for kind, node in (("rppd", "rp"), ("rhigh", "rh")):
        density = at(plots(folder, f"model_noise_{kind}.raw", 1)[0], "onoise_spectrum", freq).real
        expected = np.sqrt(4 * kt * at(ac, f"v({node})", freq).real)
        if not 0.8 < density / expected < 1.25:
            raise measure.MeasurementError(f"{kind} gives {density:.3g} V/rtHz of noise, "
                                           f"{expected:.3g} V/rtHz expected from its resistance")

    arm = at(plots(folder, "model_noise_arm.raw", 1)[0], "onoise_spectrum", freq).real
    core = plots(folder, "model_noise_core.raw", 1)[0]
    return arm, core.scale.real, rawfile.vector(core, "inoise_spectrum").real


def crystal_range(header):
    """The run's range, from the frequency that signoff's SIGNOFF_RANGE gives. A deck's own
    `.param range=0` would override the header's, so simulate() is given the range to write there."""
    freq = post.crystal_frequency()
    number = next(key for key, value in post.CRYSTALS.items() if value == freq)
    found = re.findall(r"^\.param\s+range\s*=\s*(\S+)\s*$", Path(header).read_text(), re.M | re.I)
    if any(float(value) != number for value in found):
        raise measure.MeasurementError(f"the header sets range to {', '.join(found)}, SIGNOFF_RANGE gives {number}")
    return number, freq


def run():
    folder, vdd = post.run_folder(), post.supply()
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    temp = float(environment("SIGNOFF_TEMP"))
    range_number, freq = crystal_range(header)
    w = 2 * np.pi * freq
    crystal = model.read_crystal(ROOT / "benches" / "crystal.sp", range_number)
    if abs(crystal.series_resonance / freq - 1) > 1e-6:
        raise measure.MeasurementError(f"benches/crystal.sp gives {crystal.series_resonance:.6g} Hz at range "
                                       f"{range_number}, hipxo.post {freq:.6g} Hz")
    curves = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "range": range_number, "rm_ohm": crystal.rm}
    show("f_crystal_mhz", freq / 1e6)

    # small-signal blocks, and the transistors' own rneg network
    ac_log = simulate("model_ac", folder, header, netlist, {"range": range_number, "freq": freq})
    show("idd_core_ma", core_current(ac_log, "model_ac"))
    y_low, _ = admittances(folder, "model_ac_low.raw", 1e6)
    y, y_load = admittances(folder, "model_ac.raw", freq)
    low, core = ticf(y_low), ticf(y)
    simulate("rneg", folder, header, netlist, {"range": range_number})
    rneg_transistors = post.arm_resistance(plots(folder, "rneg.raw", 1)[0], freq)

    show("gm1_ms", low.gm1.real * 1e3)
    show("gm2_ms", low.gm2.real * 1e3)
    show("gm3_ms", low.gm3.real * 1e3)
    show("ro1_kohm", 1e-3 / low.ya.real)
    show("rf_kohm", 1e-3 / low.yf.real)
    show("cf_ff", core.yf.imag / w * 1e15)
    show("rout3_kohm", 1e-3 / low.y_out.real)
    show("cin_ff", core.y_in.imag / w * 1e15)
    show("cout_ff", core.y_out.imag / w * 1e15)
    show("c1_pf", y_load[0, 0].imag / w * 1e12)
    show("c2_pf", y_load[1, 1].imag / w * 1e12)

    # small signal
    gm = model.transconductance(core)
    y_amplifier = model.amplifier_admittance(core)
    rneg_model = model.negative_resistance(w, y_amplifier, y_load, crystal)
    show("av1", abs(model.stage1_gain(core)))
    show("av2", abs(model.stage2_gain(core)))
    show("gm_eq12_ms", model.ticf_transconductance(low.gm2.real, 1 / low.yf.real, low.gm3.real) * 1e3)
    show("gm_model_ms", abs(gm) * 1e3)
    show("gm_model_lag_deg", -np.degrees(np.angle(gm)))
    show("rneg_model_ohm", rneg_model)
    show("rneg_transistors_ohm", rneg_transistors)
    show("rneg_agree_pct", 100 * abs(rneg_model - rneg_transistors) / abs(rneg_transistors))
    curves.update(rneg_model_ohm=rneg_model, rneg_transistors_ohm=rneg_transistors)

    # with |Rneg| at or under Rm the amplitude never grows and the clock is never qualified
    if -rneg_model <= crystal.rm:
        print(f"the oscillation does not grow: |Rneg| is {-rneg_model:.0f} ohm against Rm of {crystal.rm:.0f} ohm")
        print("t_qualified_us = inf")
        (folder / "model.json").write_text(json.dumps(curves, indent=1) + "\n")
        return

    # large signal, xo driven at its steady ratio to xi
    scale = model.steady_gm_scale(w, core, y_load, crystal)
    _, v_xi, v_xo = model.port_impedance(w, model.amplifier_admittance(core, scale * gm), y_load, crystal)
    ratio = v_xo / v_xi
    simulate("model_gm", folder, header, netlist,
             {"freq": freq, "xo_bias": operating_point(ac_log, "xo"), "ratio": abs(ratio),
              "delay": np.mod(-np.angle(ratio), 2 * np.pi) / w})
    amplitudes, gm_large = large_signal(folder, core, freq)
    show("xo_xi_ratio", abs(ratio))

    # amplitude and start-up
    simulate("model_threshold", folder, header, netlist, {"range": range_number, "freq": freq})
    threshold = squarer_threshold(folder, vdd, freq)
    rneg_large = model.rneg_against_amplitude(w, core, y_load, crystal, gm_large)
    a_steady = model.steady_amplitude(amplitudes, rneg_large, crystal.rm)
    _, xi_per_current, _ = model.port_impedance(w, y_amplifier, y_load, crystal)
    a_start = model.thermal_amplitude(crystal, temp, abs(xi_per_current))
    t_grow, t_curve, a_curve = model.envelope(a_start, threshold, amplitudes, rneg_large, crystal)
    t_qualified = model.qualified_time(T_WAKE, t_grow, QUALIFY_CYCLES, freq)
    show("xi_steady_mv", a_steady * 1e3)
    show("xi_thermal_uv", a_start * 1e6)
    show("threshold_mv", threshold * 1e3)
    show("t_grow_us", t_grow * 1e6)
    show("t_qualified_us", t_qualified * 1e6)
    curves.update(amplitude_v=amplitudes.tolist(), rneg_ohm=rneg_large.tolist(), xi_steady_v=a_steady,
                  envelope_t_s=(T_WAKE + t_curve).tolist(), envelope_v=a_curve.tolist(),
                  threshold_v=threshold, t_qualified_s=t_qualified)

    # frequency and pulling by C1 and C2 in steady oscillation, where the amplitude has settled
    # at |Rneg| = Rm for each load
    def frequency(added):
        load = y_load + np.diag(1j * w * added)
        rneg = model.rneg_against_amplitude(w, core, load, crystal, gm_large)
        gm = model.describing_gm(core, amplitudes, gm_large, model.steady_amplitude(amplitudes, rneg, crystal.rm))

        def port(w_port):
            return model.port_impedance(w_port, model.amplifier_admittance(core, gm),
                                        y_load + np.diag(1j * w_port * added), crystal)[0]
        return model.oscillation_frequency(crystal, port)
    pull = [model.pulling(frequency, node, step=1e-12) for node in (0, 1)]
    f_steady = frequency(np.zeros(2))
    show("f_model_mhz", f_steady / 1e6)
    show("pulling_c1_ppm_per_pf", pull[0])
    show("pulling_c2_ppm_per_pf", pull[1])
    added = np.linspace(-4e-12, 4e-12, 9)
    curves.update(f_model_hz=f_steady, pulling_added_pf=(added * 1e12).tolist(),
                  pulling_ppm=[[(frequency(np.eye(2)[node] * c) / f_steady - 1) * 1e6 for c in added]
                               for node in (0, 1)])

    # Leeson estimate from .noise, with the power in rm at the model's steady amplitude
    noise_log = simulate("model_noise", folder, header, netlist, {"range": range_number, "freq": freq})
    core_current(noise_log, "model_noise")
    arm_noise, noise_freq, input_noise = noise(folder, noise_log, freq)
    gm_steady = model.describing_gm(core, amplitudes, gm_large, a_steady)
    _, xi_steady_per_current, _ = model.port_impedance(w, model.amplifier_admittance(core, gm_steady), y_load, crystal)
    current = a_steady / abs(xi_steady_per_current)
    power = 0.5 * current ** 2 * crystal.rm
    factor = model.noise_factor(arm_noise, crystal.rm, temp)
    corner = model.flicker_corner(noise_freq, input_noise)
    q = w * crystal.lm / crystal.rm
    show("drive_model_uw", power * 1e6)
    show("noise_factor_db", 10 * np.log10(factor))
    show("flicker_corner_mhz", corner / 1e6)
    show("pn_1khz_white_dbc", model.leeson(OFFSET, freq, q, factor, power, 0, temp))
    show("pn_1khz_dbc", model.leeson(OFFSET, freq, q, factor, power, corner, temp))
    (folder / "model.json").write_text(json.dumps(curves, indent=1) + "\n")


def main():
    try:
        run()
    except measure.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
