import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from meas import MeasurementError, cli, wrdata
from meas.waveform import pulses_of

ROOT = Path(__file__).resolve().parent.parent
CHARGES = np.geomspace(1e-15, 2e-12, 12)
SMALL_CHARGE = 2e-15
LARGE_CHARGE = 2e-12
MIDDLE_CHARGE = 63e-15
INJECTION = 1e-6
DETECTOR = 10.03e-12
RAMP_RATE = 1e3
C_OUT = 25e-12
TAU_STAGE = 10e-9
DISCHARGE_SLOPE = 36e-3

# the krummenacher's design values that the fit keeps, as in the model, and the benches' leakage
V_LIN = 40e-3
K_TAIL = 2
N_K = 40
LEAKAGE = 1e-9
MIDDLE_AT = 8e-6
LARGE_AT = 17e-6
SEGMENT = 3.5e-6
RETURN = 4e-6
RELATIVE = 0.05
ABSOLUTE = 1e-3


def logistic(vgs, c_ov, c_inv, v_k, s_k):
    return c_ov + c_inv / (1 + np.exp(-(vgs - v_k) / s_k))


def fit_cv(vgs, capacitance):
    """Overlap, inverted part, half-inversion voltage and slope of a MOS capacitor's C-V."""
    vgs = np.asarray(vgs, float)
    capacitance = np.asarray(capacitance, float)
    if vgs.size < 10 or vgs.size != capacitance.size:
        raise MeasurementError("the C-V record needs at least ten matched points")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(capacitance))):
        raise MeasurementError("the C-V record holds a number that is not finite")
    low, high = capacitance.min(), capacitance.max()
    if low <= 0 or high < 3 * low:
        raise MeasurementError(f"the C-V record does not turn on ({low:.3g} F to {high:.3g} F)")
    half = vgs[np.argmin(np.abs(capacitance - 0.5 * (low + high)))]
    guess = (low, high - low, half, 0.1)
    try:
        # relative weights, so that the onset near the rest counts as much as full inversion
        values, _ = optimize.curve_fit(logistic, vgs, capacitance, p0=guess, sigma=capacitance, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise MeasurementError(f"the C-V fit did not converge ({error})") from None
    c_ov, c_inv, v_k, s_k = values
    if c_ov <= 0 or c_inv <= 0 or s_k <= 0:
        raise MeasurementError(f"the C-V fit gave a non-physical curve {values}")
    error = np.sqrt(np.mean(((logistic(vgs, *values) - capacitance) / capacitance) ** 2))
    return {"c_ov": c_ov, "c_inv": c_inv, "v_k": v_k, "s_k": s_k, "cv_rms": error}


def excursion(time, output, t0, rest):
    """Largest excursion from rest after t0, its time, and the time constant of the return to rest."""
    after = time >= t0
    index = np.flatnonzero(after)[np.argmax(np.abs(output[after] - rest))]
    height = output[index] - rest
    if height == 0:
        raise MeasurementError("the output does not move after the charge")
    tail = time >= time[index] + 5e-6
    if np.count_nonzero(tail) < 10:
        raise MeasurementError("fewer than ten samples in the return to rest")
    t = time[tail] - time[index]
    v = output[tail] - rest

    def shape(t, scale, tau):
        return scale * np.exp(-t / tau)

    try:
        (_, tau), _ = optimize.curve_fit(shape, t, v, p0=(height, t[-1]), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise MeasurementError(f"the return fit did not converge ({error})") from None
    if tau <= 0:
        raise MeasurementError(f"the return fit gave a time constant of {tau:.3g} s")
    return height, time[index], tau


def fall_time(time, output, t0, final):
    """10 to 90 % time of a step from the value at t0 towards final."""
    start = np.interp(t0, time, output)
    span = final - start
    if span == 0:
        raise MeasurementError("the output does not move after the charge")
    progress = (output - start) / span
    after = time >= t0
    reached = [time[after][np.argmax(progress[after] >= level)] for level in (0.1, 0.9)]
    if not np.any(progress[after] >= 0.9):
        raise MeasurementError("the output does not reach 90 % of its step")
    return reached[1] - reached[0]


def return_rate(time, output, t0, delay=1e-6, span=2e-6):
    """Lowest output and its time after t0, and the mean slope of the return over span after delay."""
    after = np.flatnonzero(time >= t0)
    lowest = after[np.argmin(output[after])]
    start = time[lowest] + delay
    if start + span > time[-1]:
        raise MeasurementError("the record ends before the return can be measured")
    inside = (time >= start) & (time <= start + span)
    slope = np.polyfit(time[inside], output[inside], 1)[0]
    return output[lowest], np.interp(start + span / 2, time, output), slope


def discharge_threshold(error, current, full):
    """Error at which a differential pair carries half its tail, from its current at one error."""
    share = np.clip(current / full, 1e-3, 1 - 1e-3)
    return error - DISCHARGE_SLOPE * np.log(share / (1 - share))


def shaper_model(time, csa, gain, tau_d, tau_0, q_factor, slew_rate, tau_stage=TAU_STAGE, step=1e-9):
    """The model's shaper on a csa waveform given as a deviation from its rest, as in the Verilog-A."""
    grid = np.arange(time[0], time[-1], step)
    drive = np.interp(grid, time, csa)
    limit = slew_rate * tau_stage
    lowpass = stage = 0.0
    states = np.zeros(4)
    output = np.empty(grid.size)
    for index, value in enumerate(drive):
        lowpass += step / tau_d * (value - lowpass)
        stage += step / tau_stage * limit * np.tanh((value - lowpass - stage) / limit)
        previous = stage
        for section in (0, 2):
            level, rate = states[section], states[section + 1]
            states[section + 1] += step / tau_0 * (previous - level - rate / q_factor)
            states[section] += step / tau_0 * rate
            previous = states[section]
        output[index] = -gain * states[2]
    return np.interp(time, grid, output)


def fit_shaper(time, output, drive, large_from, starts=()):
    """Gain and poles of the shaper from small csa waveforms, then its slew rate from a full-scale one.

    drive is the shaper's input as a deviation from rest; the waveforms that start at 0 and at each of
    starts come before large_from, and the full-scale one after it. Each weighs by its own peak.
    """
    small = time < large_from
    baseline = np.mean(output[time < 0.9e-6])
    excursion = output - baseline
    scale = np.empty(time.size)
    for begin, end in zip((0.0,) + tuple(starts), tuple(starts) + (large_from,)):
        inside = (time >= begin) & (time < end)
        scale[inside] = np.max(np.abs(excursion[inside]), initial=0.0)
    scale = scale[small]
    if np.min(scale) < 1e-4:
        raise MeasurementError("the shaper does not respond to one of its input waveforms")

    # time constants in us, so that every parameter is of order one for the solver
    def residual(values):
        gain, tau_d, tau_0, q_factor = values
        model = shaper_model(time[small], drive[small], gain, tau_d * 1e-6, tau_0 * 1e-6, q_factor, 1e12)
        return (model - excursion[small]) / scale

    result = optimize.least_squares(residual, (3.0, 0.3, 0.15, 0.7),
                                    bounds=([0.1, 0.01, 0.01, 0.3], [100, 10, 10, 5]))
    if not result.success:
        raise MeasurementError(f"the shaper fit did not converge ({result.message})")
    gain, tau_d, tau_0, q_factor = result.x[0], result.x[1] * 1e-6, result.x[2] * 1e-6, result.x[3]

    # slew rate that gives the full-scale peak
    large = ~small
    target = np.max(excursion[large])

    def shortfall(log_rate):
        model = shaper_model(time[large], drive[large], gain, tau_d, tau_0, q_factor, 10**log_rate)
        return np.max(model) - target

    if shortfall(12) <= 0:
        slew_rate = 1e12
    elif shortfall(5) >= 0:
        raise MeasurementError("the shaper's full-scale peak is above any slew-limited model's")
    else:
        slew_rate = 10 ** optimize.brentq(shortfall, 5, 12, xtol=1e-3)
    return {"gain": gain, "tau_d": tau_d, "tau_0": tau_0, "q_factor": q_factor, "slew_rate": slew_rate,
            "baseline": baseline, "shaper_rms": float(np.sqrt(np.mean(result.fun**2)))}


def worst_ratio(model, transistors, relative=RELATIVE, absolute=ABSOLUTE):
    """Largest peak difference over the larger of a relative and an absolute tolerance, and its index."""
    model = np.asarray(model, float)
    transistors = np.asarray(transistors, float)
    if model.size == 0 or model.size != transistors.size:
        raise MeasurementError("the model and the transistors must give the same number of peaks")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasurementError("a peak is not a finite number")
    tolerance = np.maximum(relative * np.maximum(np.abs(model), np.abs(transistors)), absolute)
    ratios = np.abs(model - transistors) / tolerance
    worst = int(np.argmax(ratios))
    return float(ratios[worst]), worst


def peaks_by_charge(directory, pattern):
    pulses = [pulse for path in cli.matching_files(directory, pattern) for pulse in pulses_of(wrdata.read(path))]
    return sorted(pulses, key=lambda pulse: pulse.charge)


def matched_peaks(model, transistors):
    if len(model) != len(transistors):
        raise MeasurementError(f"{len(model)} model pulses against {len(transistors)} transistor pulses")
    for one, other in zip(model, transistors):
        if abs(one.charge - other.charge) > 0.02 * other.charge:
            raise MeasurementError(f"charges differ: {one.charge:.4g} C in the model, {other.charge:.4g} C in the transistors")
    return np.array([pulse.peak for pulse in model]), np.array([pulse.peak for pulse in transistors])


# decks

CHANNEL = """.include {header}
.include {netlist}
.include {root}/analog/front.spice
.include {root}/benches/host.inc
vlbias lbias 0 {{vdd}}
vlrst lrst 0 0
vlbst lbst 0 0
rlbias lbias bias_on 1k
rlrst lrst csa_rst 1k
rlbst lbst boost 1k
xdut in out ibias bias_on csa_rst 0 boost vdd 0 front
.param ileak=1n q=1f t0={t0}
iq 0 qn pwl(0 0 {{t0}} 0 {{t0+5n}} {{q/15n}} {{t0+15n}} {{q/15n}} {{t0+20n}} 0)
"""

CSA_DECK = """agree csa: csa output after a small and a full-scale charge
{channel}
.control
set wr_singlescale
set wr_vecnames
op
let vin = v(in)
let rest = v(xdut.csa_out)
let supply = v(vdd)
echo agree_op $&vin $&rest $&supply
alterparam q = {small}
reset
tran 5n 41u
wrdata csa_small.txt v(xdut.csa_out) i(vq)
destroy all
destroy all
alterparam q = {middle}
reset
tran 2n 6u
wrdata csa_middle.txt v(xdut.csa_out) i(vq)
destroy all
alterparam q = {large}
reset
tran 2n 6u
wrdata csa_large.txt v(xdut.csa_out) i(vq)
.endc
.end
"""

CV_DECK = """agree cv: feedback capacitor with its gate at the input's rest and its channel swept
.include {header}
vg g 0 {vin}
vramp ramp 0 pwl(0 -0.4 0.1m -0.4 1.4m 0.9)
es g sd ramp 0 1
vgm g gm 0
vsm sd sm 0
xcap sm gm sm 0 sky130_fd_pr__nfet_01v8 w=10 l=10 m=13 ad=2.9 as=2.9 pd=20.6 ps=20.6
.control
set wr_singlescale
set wr_vecnames
tran 2u 1.4m 0 2u
wrdata cv.txt v(ramp) i(vgm)
.endc
.end
"""

GATE_DECK = """agree gate: gate capacitance of the feedback capacitor at rest, channel held
.include {header}
vg g 0 dc {vin} ac 1
vs s 0 {rest}
xcap s g s 0 sky130_fd_pr__nfet_01v8 w=10 l=10 m=13 ad=2.9 as=2.9 pd=20.6 ps=20.6
.control
ac lin 1 100k 100k
let cgg = -imag(i(vg)) / (2 * pi * 100e3)
echo agree_cgg $&cgg
.endc
.end
"""

SHAPER_DECK = """agree shaper: shaper alone, a small step at its input
.include {header}
.include {netlist}
vsupply vdds 0 {{vdd}}
rsupply vdds vdd 0.3
vhost vddh 0 {{vdd}}
ihost hb 0 10u
xhostd hb hb vddh vddh sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xhosto ibias hb vddh vddh sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
vlbias lbias 0 {{vdd}}
rlbias lbias bias_on 1k
xbias ibias bias_on vbn vbp pd pdb vdd 0 bias
vstep drive 0 pwl(0 {rest} {points})
rdrive drive csa 100
xshp csa out 0 vbn vbp pdb vdd 0 shaper
cout out 0 2p
.control
set wr_singlescale
set wr_vecnames
tran 2n {stop}
wrdata shaper.txt v(out) v(drive)
.endc
.end
"""

CHANNEL_DECK = """agree channel: shaper peak of the transistor channel
{channel}
.control
set wr_singlescale
set wr_vecnames
{loop}
.endc
.end
"""

MODEL_DECK = """agree model: shaper peak of the verilog-a channel
.param vdd={vdd} ileak=1n q=1f t0={t0}
{channel}
.options reltol=1e-5
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
{loop}
.endc
.end
"""


def model_channel(model, source):
    """The Verilog-A channel held in acquisition, with the host's supply, bias, detector and load."""
    return f"""vsupply vdds 0 {{vdd}}
rsupply vdds vdd 0.3
ibias 0 ibias 10u
vbias bias_on 0 {{vdd}}
vrst csa_rst 0 0
vclear csa_clear 0 0
vboost boost 0 0
nchannel in out ibias bias_on csa_rst csa_clear boost vdd 0 channel
{model}
idet 0 in {{ileak}}
cdet in 0 10p
cwin in 0 30f
vq qn in 0
iq 0 qn pwl({source})
cout out 0 2p"""


def charge_loop(charges, prefix):
    """Control lines that run one 7 us transient per charge and write prefix_<charge>.txt."""
    listed = " ".join(f"{charge:.4g}" for charge in charges)
    return f"""op
foreach qv {listed}
  alterparam q = $qv
  reset
  tran 5n 7u
  wrdata {prefix}_{{$qv}}.txt v(out) i(vq)
  destroy all
end"""


def simulate(directory, name, text):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    with open(directory / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    output = (directory / f"{name}.log").read_text()
    if result.returncode != 0 or "error" in output.lower():
        raise MeasurementError(f"ngspice failed on {deck} (see {name}.log)")
    return output


def tagged(output, tag, count):
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise MeasurementError(f"unreadable line '{line}'") from None
            if len(values) != count:
                raise MeasurementError(f"'{line}' holds {len(values)} values, not {count}")
            return values
    raise MeasurementError(f"no line starts with {tag}")


def fit_blocks(directory, header, netlist):
    channel = CHANNEL.format(header=header, netlist=netlist, root=ROOT, t0=INJECTION)

    # csa in the channel
    output = simulate(directory, "csa", CSA_DECK.format(channel=channel, small=SMALL_CHARGE, middle=MIDDLE_CHARGE,
                                                          large=LARGE_CHARGE))
    vin, rest, supply = tagged(output, "agree_op", 3)
    small = wrdata.read(directory / "csa_small.txt")
    time = small.require_scale("time")
    csa = small.real("v(xdut.csa_out)")
    height, _, tau_k = excursion(time, csa, INJECTION, rest)
    if height >= 0:
        raise MeasurementError("the csa output rises after a positive charge")
    c_rest = SMALL_CHARGE / -height
    rise = fall_time(time, csa, INJECTION, rest + height)
    large = wrdata.read(directory / "csa_large.txt")
    large_time = large.require_scale("time")
    large_csa = large.real("v(xdut.csa_out)")
    lowest_large, level, slope = return_rate(large_time, large_csa, INJECTION)
    slew = 0.8 * (rest - lowest_large) / fall_time(large_time, large_csa, INJECTION, lowest_large)
    middle = wrdata.read(directory / "csa_middle.txt")
    middle_time = middle.require_scale("time")
    middle_csa = middle.real("v(xdut.csa_out)")

    # capacitor
    simulate(directory, "cv", CV_DECK.format(header=header, vin=vin))
    cv = wrdata.read(directory / "cv.txt")
    cv_time = cv.require_scale("time")
    ramp = cv.real("v(ramp)")
    gate = cv.real("i(vgm)")
    sweep = cv_time > 0.12e-3
    curve = fit_cv(ramp[sweep], gate[sweep] / RAMP_RATE)
    gate_output = simulate(directory, "gate", GATE_DECK.format(header=header, vin=vin, rest=rest))
    (c_gg,) = tagged(gate_output, "agree_cgg", 1)
    inverted_at_rest = curve["c_inv"] / (1 + np.exp(-((vin - rest) - curve["v_k"]) / curve["s_k"]))
    c_gb = max(c_gg - curve["c_ov"] - inverted_at_rest, 0.0)
    cf0 = c_rest - inverted_at_rest
    if cf0 <= 0:
        raise MeasurementError(f"the csa's rest capacitance {c_rest:.3g} F is below the capacitor's inverted part")

    # discharge pair: fully on after full scale, partly after the middle charge
    def feedback(vgs):
        return cf0 + curve["c_inv"] / (1 + np.exp(-(vgs - curve["v_k"]) / curve["s_k"]))

    i_dis = feedback(vin - level) * slope
    _, level_middle, slope_middle = return_rate(middle_time, middle_csa, INJECTION)
    if i_dis <= 0 or slope_middle <= 0:
        raise MeasurementError("the csa output does not return after a charge")
    v_dis = discharge_threshold(rest - level_middle, feedback(vin - level_middle) * slope_middle, i_dis)

    # shaper: the csa's own small and middle waveforms, each cut after its peak and ramped slowly back
    # to rest, then its full-scale one
    segments = [(time, csa, 0.0), (middle_time, middle_csa, MIDDLE_AT),
                (large_time, large_csa, LARGE_AT)]
    pairs = []
    for record_time, record, offset in segments:
        inside = (record_time > 0.5e-6) & (record_time < INJECTION + SEGMENT)
        pairs += list(zip(offset + record_time[inside][::4], record[inside][::4]))
        pairs.append((offset + INJECTION + SEGMENT + RETURN, rest))
    points = " ".join(f"{moment:.6g} {value:.6g}" for moment, value in pairs[:-1])
    simulate(directory, "shaper", SHAPER_DECK.format(header=header, netlist=netlist, rest=rest, points=points,
                                                       stop=LARGE_AT + INJECTION + SEGMENT))
    shaped = wrdata.read(directory / "shaper.txt")
    shaper_time = shaped.require_scale("time")
    shaper = fit_shaper(shaper_time, shaped.real("v(out)"), shaped.real("v(drive)") - rest, LARGE_AT, (MIDDLE_AT,))

    # model parameters
    tau_rise = rise / 2.2
    gm = C_OUT * (DETECTOR + c_gb + c_rest) / (tau_rise * c_rest)
    i_tail = c_rest * V_LIN / tau_k
    i_m4 = LEAKAGE / (N_K + 1)
    parameters = {
        "vsg_in": supply - vin, "vgs_rest": vin - rest, "c_gb": c_gb, "gm": gm, "i_max": slew * C_OUT,
        "c_out": C_OUT, "cf0": cf0, "c_inv": curve["c_inv"], "v_k": curve["v_k"], "s_k": curve["s_k"],
        "i_k0": max(i_tail - K_TAIL * i_m4, 1e-12), "v_lin": V_LIN, "i_dis": i_dis, "v_dis": v_dis,
        "gain": shaper["gain"],
        "tau_d": shaper["tau_d"], "tau_0": shaper["tau_0"], "q_factor": shaper["q_factor"],
        "slew_rate": shaper["slew_rate"],
        "base_frac": shaper["baseline"] / supply,
    }
    figures = [
        ("cf0_pf", cf0 * 1e12), ("c_inv_pf", curve["c_inv"] * 1e12), ("v_k_v", curve["v_k"]),
        ("s_k_mv", curve["s_k"] * 1e3), ("cv_rms_pct", curve["cv_rms"] * 100), ("c_gb_pf", c_gb * 1e12),
        ("vgs_rest_mv", (vin - rest) * 1e3), ("csa_rise_ns", rise * 1e9), ("csa_slew_v_us", slew * 1e-6),
        ("discharge_na", i_dis * 1e9), ("discharge_half_mv", v_dis * 1e3),
        ("krum_tau_us", tau_k * 1e6), ("shaper_gain", shaper["gain"]), ("tau_d_ns", shaper["tau_d"] * 1e9),
        ("tau_0_ns", shaper["tau_0"] * 1e9), ("shaper_q", shaper["q_factor"]),
        ("shaper_slew_v_us", shaper["slew_rate"] * 1e-6),
        ("shaper_fit_rms_pct", shaper["shaper_rms"] * 100),
    ]
    return parameters, channel, figures


def compile_model(directory):
    osdi = directory / "rappel_channel.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "rappel_channel.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise MeasurementError(f"openvaf failed: {result.stdout}{result.stderr}")
    return osdi


def agree(directory, header, netlist, supply):
    osdi = compile_model(directory)
    parameters, channel, figures = fit_blocks(directory, header, netlist)

    simulate(directory, "channel", CHANNEL_DECK.format(channel=channel, loop=charge_loop(CHARGES, "channel")))
    modelled = model_channel(".model channel rappel_channel " + " ".join(f"{name}={value:.6g}"
                                                                      for name, value in parameters.items()),
                          "0 0 {t0} 0 {t0+5n} {q/15n} {t0+15n} {q/15n} {t0+20n} 0")
    simulate(directory, "model", MODEL_DECK.format(vdd=supply, t0=INJECTION, channel=modelled, osdi=osdi,
                                                   loop=charge_loop(CHARGES, "model")))

    model, transistors = matched_peaks(peaks_by_charge(directory, "model_*.txt"),
                                       peaks_by_charge(directory, "channel_*.txt"))
    ratio, worst = worst_ratio(model, transistors)
    with open(directory / "agree.txt", "w") as table:
        table.write("charge_fc transistors_mv model_mv\n")
        for charge, one, other in zip(CHARGES, transistors, model):
            table.write(f"{charge * 1e15:.4g} {one * 1e3:.5g} {other * 1e3:.5g}\n")
    return [("worst_ratio", ratio), ("worst_charge_fc", CHARGES[worst] * 1e15)] + figures


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise MeasurementError(f"{name} does not name a file")
    return Path(value)


def supply_voltage():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_VDD is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.agree", description="model parameters from block simulations, "
                                     "and the model against the transistors on the shaper peak")
    parser.parse_args(argv)
    return cli.run(parser.prog, lambda: agree(cli.run_directory(), environment_path("SIGNOFF_HEADER"),
                                              environment_path("SIGNOFF_NETLIST"), supply_voltage()))


if __name__ == "__main__":
    sys.exit(main())
