import math
import subprocess

from lna_bench import (ROOT, Corner, bits, control, deck_head, echoed, macro, noise_source_and_load,
                       pulse_pins, report, run, static_pins, tone, trim, write)
from measure import (db, gain_db, largest_difference_db, p1db_dbm, read_columns, source_amplitude,
                     tone_amplitude)
from trim.lna_trim import TrimError

BAND = (3.1e9, 4.0e9, 4.8e9)
EDGES = (3.1e9, 4.8e9)
EDGE_NAMES = {3.1e9: "3g1", 4.8e9: "4g8"}
STAGE_CODES = (0, 8, 15)  # the ends and the middle, so every code lies between them
DAC_CODES = (0, 1, 2, 4, 8, 15)
# Codes never fitted, where the model is checked against the transistors
CHECK_CODES = (3, 12)
# Each PWL point is a time step of the extracted core, so the sweep is kept short: eight levels
# of 12 cycles at 20 points a period. Source and output are read alike, so the coarse tone
# moves every level's gain the same way.
SWEEP_DBM = (-40, -30, -25, -21, -18, -15, -12, -9)
LEVEL_CYCLES = 12
SETTLE_CYCLES = 4
POINTS_PER_PERIOD = 20
BOLTZMANN = 1.380649e-23

# TIMELINE OF THE TURN-ON AND MUX RUN
EN_AT = 40e-9
ATEST_AT = 1.0e-6
STOP = 3.0e-6

corner = Corner()

# A part that the trim refuses has no trimmed code. The model is then fitted about midscale and
# its figures that need no trimmed code are still reported, while the gain error at the trimmed
# code is left out, so its row reads not measured and fails.
try:
    code = trim(corner).code
    trimmed = True
except TrimError as error:
    print(f"model: the trim refused this part ({type(error).__name__}: {error}), so the model is "
          "fitted about code 8 and no gain error at a trimmed code is reported")
    code = 8
    trimmed = False


def stack_on(current, where):
    # An operating point can land in the bias's zero state; a few microamperes say so.
    if not current > 0.5e-3:
        raise SystemExit(f"model: the stack draws {current * 1e3:.4f} mA in {where}: "
                         "the bias did not start")


# DAC
# Stack current and vbn (on atest, mux on) at the single bits, code 0 and code 15
def dac_point(dac_code):
    deck = corner.work / f"dac_{dac_code}.sp"
    lines = deck_head(corner, "Stack current and vbn at one code") + macro(probed=True)
    lines += static_pins(dac_code) + ["Rsource rfin 0 50", "Rload rfout 0 50"]
    # The stack current is read with the mux off, as the macro runs, and vbn with it on.
    lines += control(["op",
                      "let stack = i(Vstack)",
                      'echo "stack = $&stack"',
                      f"alter Vatest_en = {corner.vdd}",
                      "op",
                      "let vbn = v(atest)",
                      'echo "vbn = $&vbn"'])
    write(deck, lines)
    values = echoed(run(deck), ["stack", "vbn"])
    stack_on(values["stack"], deck.name)
    return values


dac = {dac_code: dac_point(dac_code) for dac_code in DAC_CODES}
vbn_steps = [dac[1 << bit]["vbn"] - dac[0]["vbn"] for bit in range(4)]


# The stack current droops below the sum of its bits as vbn rises, so it is taken as
# I = i0 + iu n + i2 n^2 of the DAC's units n = b0 + w1 b1 + w2 b2 + w3 b3, through code 0, the
# single bits and code 15.
def dac_fit(i2):
    i0 = dac[0]["stack"]
    iu = dac[1]["stack"] - i0 - i2
    weights = []
    for bit in (1, 2, 3):
        rise = dac[1 << bit]["stack"] - i0
        discriminant = iu * iu + 4 * i2 * rise
        if discriminant <= 0:
            raise SystemExit(f"model: no DAC weight of bit {bit} gives {rise * 1e3:.4f} mA "
                             f"with i2 of {i2 * 1e6:.4f} uA")
        # the root of i2 w^2 + iu w = rise, written so that it holds at i2 = 0
        weights.append(2 * rise / (iu + math.sqrt(discriminant)))
    return i0, iu, weights


def code_15_miss(i2):
    i0, iu, weights = dac_fit(i2)
    units = 1 + sum(weights)
    return i0 + iu * units + i2 * units ** 2 - dac[15]["stack"]


unit = dac[1]["stack"] - dac[0]["stack"]
low, high = -0.02 * unit, 0.02 * unit
if code_15_miss(low) * code_15_miss(high) > 0:
    raise SystemExit(f"model: no i2 within 2 % of a unit per unit squared meets code 15's "
                     f"{dac[15]['stack'] * 1e3:.4f} mA")
for _ in range(80):
    middle = (low + high) / 2
    if code_15_miss(middle) * code_15_miss(low) > 0:
        low = middle
    else:
        high = middle
i2 = (low + high) / 2
i0, iu, weights = dac_fit(i2)


# STAGES
# Four AC runs at one code, each a block of the small-signal chain with the macro's bias.
# A 1 F tee holds a node at AC ground, or drives it, and leaves the operating point alone.
SOURCE = ["Vsource source 0 dc 0 ac {emf}", "Rsource source rfin 50", "Rload rfout 0 50"]
RUNS = {
    # input network and M1: d1 held, source EMF 2 V so rf_in is 1 V
    "input": (2, ["Cd1tee d1 d1_tee 1", "Vd1short d1_tee 0 0"],
              ["v(g1)", "v(src)", "i(Vd1short)"]),
    # load at d1: 1 A into d1, source terminated
    "d1": (0, ["Id1 0 d1 dc 0 ac 1"], ["v(d1)", "v(g2)"]),
    # M2 with Rf: g2 driven, d2 held
    "g2": (0, ["Cg2tee g2 g2_tee 1", "Vg2drive g2_tee 0 dc 0 ac 1",
               "Cd2tee d2 d2_tee 1", "Vd2short d2_tee 0 0"],
           ["v(g2)", "i(Vd2short)"]),
    # load at d2: 1 A into d2, g2 held
    "d2": (0, ["Cg2tee g2 g2_tee 1", "Vg2short g2_tee 0 0", "Id2 0 d2 dc 0 ac 1"],
           ["v(d2)", "v(rfout)"]),
}


def complex_columns(path, count):
    """Frequency and the complex values of count vectors from wrdata of an AC run."""
    rows = read_columns(path, 3 * count)
    return [(row[0], [complex(row[3 * index + 1], row[3 * index + 2]) for index in range(count)])
            for row in rows]


def stage_run(stage_code, name):
    emf, elements, probes = RUNS[name]
    deck = corner.work / f"stage_{stage_code}_{name}.sp"
    lines = deck_head(corner, f"Small-signal block '{name}' at code {stage_code}") + macro(probed=True)
    lines += static_pins(stage_code) + [line.format(emf=emf) for line in SOURCE] + elements
    lines += control(["op",
                      "let stack = i(Vstack)",
                      'echo "stack = $&stack"',
                      "ac lin 18 3.1e9 4.8e9",
                      f"wrdata {deck.stem}.dat {' '.join(probes)}"])
    write(deck, lines)
    stack = echoed(run(deck), ["stack"])["stack"]
    stack_on(stack, deck.name)
    points = {}
    for frequency, values in complex_columns(corner.work / f"{deck.stem}.dat", len(probes)):
        for band_frequency in BAND:
            if abs(frequency - band_frequency) < 1e6:
                points[band_frequency] = values
    if len(points) != len(BAND):
        raise SystemExit(f"model: {deck.name} has no point at each of 3.1, 4.0 and 4.8 GHz")
    return stack, points


def stage_factors(stage_code):
    """Stack current and, at each band frequency, the seven factors of S21."""
    runs = {name: stage_run(stage_code, name) for name in RUNS}
    stacks = [stack for stack, points in runs.values()]
    if max(stacks) - min(stacks) > 0.01 * min(stacks):
        raise SystemExit(f"model: the tees moved the stack current at code {stage_code}: "
                         f"{min(stacks) * 1e3:.4f} to {max(stacks) * 1e3:.4f} mA")
    factors = {}
    for frequency in BAND:
        g1, src, i_d1 = runs["input"][1][frequency]
        d1, g2_from_d1 = runs["d1"][1][frequency]
        g2, i_d2 = runs["g2"][1][frequency]
        d2, out = runs["d2"][1][frequency]
        vgs1 = g1 - src
        factors[frequency] = {
            "hin": vgs1 / 1.0,      # v_gs1 per volt of rf_in
            "gm1": i_d1 / vgs1,     # short-circuit drain current per v_gs1
            "zd1": d1 / 1.0,        # everything on d1, stage 2 live
            "tc": g2_from_d1 / d1,  # Lc and Cc into stage 2's input
            "gm2": i_d2 / g2,       # M2 less the feedforward through Rf
            "zd2": d2 / 1.0,        # everything on d2, g2 held
            "tout": out / d2,       # Cout into the 50 ohm load
        }
    return sum(stacks) / len(stacks), factors


stages = {stage_code: stage_factors(stage_code) for stage_code in STAGE_CODES}


# BAND SHAPE
# The chain's gain at 3.1 and 4.8 GHz against 4.0 GHz at each stage code. The model interpolates
# it against the stack current, as it does the factors at 4.0 GHz.
def chain(factors):
    product = 1
    for value in factors.values():
        product *= value
    return product


shape = {stage_code: {frequency: db(chain(stages[stage_code][1][frequency]))
                      - db(chain(stages[stage_code][1][4.0e9])) for frequency in BAND}
         for stage_code in STAGE_CODES}


# TRANSISTORS AT THE TRIMMED CODE AND THE CHECK CODES
# Stack current and S21 at 4 GHz, simulated only to be compared with the model
def transistor_point(at_code):
    deck = corner.work / f"s21_{at_code}.sp"
    lines = deck_head(corner, f"Stack current and S21 at 4 GHz at code {at_code}, the corner's own "
                      "supply and temperature")
    lines += macro(probed=True) + static_pins(at_code)
    lines += ["V1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "V2 rfout 0 dc 0 ac 1 portnum 2 z0 50"]
    lines += control(["op",
                      "let stack = i(Vstack)",
                      'echo "stack = $&stack"',
                      "sp lin 1 4e9 4e9",
                      "let gain_db = db(s_2_1)",
                      'echo "gain_db = $&gain_db"'])
    write(deck, lines)
    values = echoed(run(deck), ["stack", "gain_db"])
    stack_on(values["stack"], deck.name)
    return values


points_transistors = {point_code: transistor_point(point_code)
                      for point_code in sorted({code, *CHECK_CODES, 15})}
s21_transistors = points_transistors[code]["gain_db"]


# TRANSISTORS AT THE BAND EDGES
# Simulated only to judge the model's band shape, never fitted to
def transistor_band(at_code):
    deck = corner.work / f"band_{at_code}.sp"
    lines = deck_head(corner, f"S21 over the band at code {at_code}, to compare with the model")
    lines += macro(probed=True) + static_pins(at_code)
    lines += ["V1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "V2 rfout 0 dc 0 ac 1 portnum 2 z0 50"]
    lines += control(["sp lin 18 3.1e9 4.8e9", f"wrdata {deck.stem}.dat s_2_1"])
    write(deck, lines)
    run(deck)
    points = {}
    for frequency, (s21,) in complex_columns(corner.work / f"{deck.stem}.dat", 1):
        for edge in EDGES:
            if abs(frequency - edge) < 1e6:
                points[edge] = db(s21)
    if len(points) != len(EDGES):
        raise SystemExit(f"model: {deck.name} has no point at 3.1 or 4.8 GHz")
    return points


edges_transistors = {(stage_code, edge): s21
                     for stage_code in STAGE_CODES
                     for edge, s21 in transistor_band(stage_code).items()}


# POWER SWEEP
# Levels back to back from the operating point, the first cycles of each left to settle
def power_sweep(at_code):
    frequency = 4e9
    level = LEVEL_CYCLES / frequency
    bursts = [(5e-9 + index * level, LEVEL_CYCLES, source_amplitude(power))
              for index, power in enumerate(SWEEP_DBM)]
    stop = bursts[-1][0] + level
    deck = corner.work / "sweep.sp"
    lines = deck_head(corner, "Short power sweep at 4 GHz at the trimmed code") + macro(probed=True)
    lines += static_pins(at_code)
    lines += tone("Vtone", "tone", frequency, bursts, points_per_period=POINTS_PER_PERIOD)
    lines += ["Rsource tone rfin 50", "Rload rfout 0 50"]
    lines += control(["save v(rfout) v(tone)", f"tran 1n {stop}", "wrdata sweep.dat v(rfout) v(tone)"])
    write(deck, lines)
    run(deck)
    rows = read_columns(corner.work / "sweep.dat", 4)
    times, output, source = [r[0] for r in rows], [r[1] for r in rows], [r[3] for r in rows]
    gains = []
    for start, cycles, amplitude in bursts:
        window = (start + SETTLE_CYCLES / frequency, start + cycles / frequency)
        gains.append(gain_db(tone_amplitude(times, output, frequency, *window),
                             tone_amplitude(times, source, frequency, *window)))
    return gains


sweep = power_sweep(code)


# NOISE
def input_noise(at_code):
    deck = corner.work / "noise.sp"
    lines = deck_head(corner, "Input-referred noise at 4 GHz at the trimmed code") + macro(probed=True)
    lines += static_pins(at_code) + noise_source_and_load(corner.temperature)
    lines += control(["noise v(rfout) Vsource lin 1 4e9 4e9",
                      "setplot noise1",
                      "let density = inoise_spectrum",
                      'echo "density = $&density"'])
    write(deck, lines)
    return echoed(run(deck), ["density"])["density"]


# The density is referred to the source's open-circuit voltage and holds the source's own
# noise at 290 K: take that out, then halve for the rf_in scale.
density = input_noise(code)
source_noise = 4 * BOLTZMANN * 290 * 50
if density ** 2 <= source_noise:
    raise SystemExit(f"model: input noise {density:.4g} V/rtHz is below the source's own")
en_rfin = math.sqrt(density ** 2 - source_noise) / 2
nf_db = 10 * math.log10(density ** 2 / source_noise)


# TURN-ON AND MUX
# en rises with the supply up, then atest_en with the tester on atest
def turn_on_and_mux(at_code):
    deck = corner.work / "turn_on.sp"
    lines = deck_head(corner, "Stack current after en and atest after atest_en, tester on atest")
    lines += macro(probed=True)
    lines += pulse_pins(at_code, rise_at=None, en_at=EN_AT, atest_en_at=ATEST_AT)
    lines += ["Rsource rfin 0 50", "Rload rfout 0 50"]
    lines += control(["save i(Vstack) v(atest) v(en) v(atest_en)", f"tran 1n {STOP}",
                      "wrdata turn_on.dat i(Vstack) v(atest) v(en) v(atest_en)"])
    write(deck, lines)
    run(deck)
    rows = read_columns(corner.work / "turn_on.dat", 8)
    return [[row[0] for row in rows]] + [[row[2 * index + 1] for row in rows] for index in range(4)]


def crossing(times, values, level, after):
    for index in range(1, len(times)):
        if times[index] > after and values[index - 1] < level <= values[index]:
            t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise SystemExit(f"model: the waveform never rises through {level:.4g} after {after:.3g} s")


def first_order(times, values, start, end):
    """Delay and time constant of a delayed first-order rise from start, by its 10 and 90 % points."""
    initial = values[min(range(len(times)), key=lambda index: abs(times[index] - start))]
    final = values[min(range(len(times)), key=lambda index: abs(times[index] - end))]
    step = final - initial
    t10 = crossing(times, values, initial + 0.1 * step, start)
    t90 = crossing(times, values, initial + 0.9 * step, start)
    tau = (t90 - t10) / math.log(9)
    return t10 - start - tau * math.log(10 / 9), tau


# The stack current overshoots by a few percent after en, so the gain's turn-on is fitted to
# where the current settles: the model enters its 0.2 dB band when the current has settled into
# the band that moves the gain by 0.2 dB, and starts where the current reaches 10 %.
TURN_ON_BAND = 1 - 10 ** (-0.2 / 20)


def settling_fit(times, values, start, end, sensitivity):
    final = values[min(range(len(times)), key=lambda index: abs(times[index] - end))]
    t10 = crossing(times, values, 0.1 * final, start)
    outside = [t for t, v in zip(times, values) if start <= t <= end
               and abs(v - final) > TURN_ON_BAND / sensitivity * final]
    if not outside:
        raise SystemExit("model: the stack current never left its settled band after en")
    tau = (max(outside) - t10) / (math.log(1 / TURN_ON_BAND) - math.log(1 / 0.9))
    return t10 - start - tau * math.log(1 / 0.9), tau




# STACK CURRENT AND S21 OF THE MODEL'S EQUATIONS
def stack_current(at_code):
    b = bits(at_code)
    units = b[0] + sum(weight * bit for weight, bit in zip(weights, b[1:]))
    return i0 + iu * units + i2 * units ** 2


def lagrange(points, x):
    total = 0.0
    for index, (xi, yi) in enumerate(points):
        term = yi
        for other, (xj, _) in enumerate(points):
            if other != index:
                term *= (x - xj) / (xi - xj)
        total += term
    return total


FACTORS = ("hin", "gm1", "zd1", "tc", "gm2", "zd2", "tout")


def equation_gain(at_code):
    current = stack_current(at_code)
    gain = 1.0
    for name in FACTORS:
        gain *= lagrange([(stages[c][0], abs(stages[c][1][4.0e9][name])) for c in STAGE_CODES],
                         current)
    return gain


# Gain against stack current about the trimmed code, d(ln g)/d(ln I), from the equations
neighbour = code + 1 if code < 15 else code - 1
sensitivity = (math.log(equation_gain(neighbour) / equation_gain(code))
               / math.log(stack_current(neighbour) / stack_current(code)))
if not 0.05 < sensitivity < 2:
    raise SystemExit(f"model: gain against stack current {sensitivity:.3f} is not credible")

times, stack_wave, atest_wave, en_wave, atest_en_wave = turn_on_and_mux(code)
en_rose = crossing(times, en_wave, corner.vdd / 2, 0)
ton_delay, ton_tau = settling_fit(times, stack_wave, en_rose, ATEST_AT - 10e-9, sensitivity)
atest_rose = crossing(times, atest_en_wave, corner.vdd / 2, ATEST_AT - 10e-9)
_, atest_tau = first_order(times, atest_wave, atest_rose, STOP)


# THIRD-ORDER TERM AND SOFT LIMIT
# The fundamental of vsat*tanh(g*(x - k3*x^3)/vsat) for x = A sin(theta), against g*A
def compression_db(amplitude, gain, k3, vsat, points=64):
    fundamental = 0.0
    for index in range(points):
        theta = 2 * math.pi * (index + 0.5) / points
        x = amplitude * math.sin(theta)
        fundamental += vsat * math.tanh(gain * (x - k3 * x ** 3) / vsat) * math.sin(theta)
    fundamental *= 2 / points
    return db(fundamental / (gain * amplitude))


def nelder_mead(cost, start, scale, iterations=300):
    simplex = [list(start)] + [[value + (step if index == axis else 0)
                                for index, (value, step) in enumerate(zip(start, scale))]
                               for axis in range(len(start))]
    scores = [cost(point) for point in simplex]
    for _ in range(iterations):
        order = sorted(range(len(simplex)), key=scores.__getitem__)
        simplex, scores = [simplex[i] for i in order], [scores[i] for i in order]
        centre = [sum(point[axis] for point in simplex[:-1]) / (len(simplex) - 1)
                  for axis in range(len(start))]
        worst = simplex[-1]
        reflected = [c + (c - w) for c, w in zip(centre, worst)]
        score = cost(reflected)
        if score < scores[0]:
            expanded = [c + 2 * (c - w) for c, w in zip(centre, worst)]
            expanded_score = cost(expanded)
            simplex[-1], scores[-1] = ((expanded, expanded_score) if expanded_score < score
                                       else (reflected, score))
        elif score < scores[-2]:
            simplex[-1], scores[-1] = reflected, score
        else:
            contracted = [c + 0.5 * (w - c) for c, w in zip(centre, worst)]
            contracted_score = cost(contracted)
            if contracted_score < scores[-1]:
                simplex[-1], scores[-1] = contracted, contracted_score
            else:
                best = simplex[0]
                simplex = [best] + [[b + 0.5 * (p - b) for b, p in zip(best, point)]
                                    for point in simplex[1:]]
                scores = [scores[0]] + [cost(point) for point in simplex[1:]]
    best = min(range(len(simplex)), key=scores.__getitem__)
    return simplex[best], scores[best]


# The lowest level is the small-signal gain; the fit is in log(vsat) so vsat stays positive.
small_signal = equation_gain(code)
measured = [(source_amplitude(power) / 2, gain - sweep[0]) for power, gain in zip(SWEEP_DBM, sweep)]


def fit_cost(point):
    k3, vsat = point[0], math.exp(point[1])
    return sum((compression_db(amplitude, small_signal, k3, vsat) - compression) ** 2
               for amplitude, compression in measured)


(k3_fit, log_vsat), fit_residual = nelder_mead(fit_cost, [0.0, math.log(0.5)], [1.0, 0.5])
vsat_fit = math.exp(log_vsat)
fit_rms_db = math.sqrt(fit_residual / len(measured))


# PARAMETERS
# Written to this run's folder only: every corner fits its own.
parameters = {
    "vdd_v": corner.vdd,
    "temp_c": corner.temperature,
    "i0_a": i0,
    "iu_a": iu,
    "i2_a": i2,
    "w1": weights[0],
    "w2": weights[1],
    "w3": weights[2],
    "vbn0_v": dac[0]["vbn"],
    **{f"dvbn{bit}_v": step for bit, step in enumerate(vbn_steps)},
    "tau_atest_s": atest_tau,
    **{f"is_{index}": stages[c][0] for index, c in enumerate(STAGE_CODES)},
    **{f"{name}_{index}": abs(stages[c][1][4.0e9][name])
       for name in FACTORS for index, c in enumerate(STAGE_CODES)},
    **{f"shape_{EDGE_NAMES[edge]}_{index}": shape[c][edge]
       for edge in EDGES for index, c in enumerate(STAGE_CODES)},
    "k3_per_v2": k3_fit,
    "vsat_v": vsat_fit,
    "en_v_rthz": en_rfin,
    "ton_delay_s": max(ton_delay, 0.0),
    "ton_tau_s": ton_tau,
}
parameter_file = corner.work / "lna_params.txt"
parameter_file.write_text(
    f"# model parameters of corner {corner.name}, fitted by benches/model.py in this run\n"
    + "".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))


# MODEL IN ICARUS
# The self-checking testbench runs on this corner's parameters first, then the measuring top.
def icarus(top, arguments, name):
    folder = corner.work
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/lna.sv"),
                               str(ROOT / f"model/{top}.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SystemExit(f"model: iverilog failed on {top}:\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+lna_params={parameter_file}", *arguments],
                            capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"model: {top} exited with {result.returncode}, see {folder / name}.log")
    return result.stdout


checks = echoed(icarus("lna_tb", [], "model_tb"), ["failures"])
edge_figures = {(c, edge): f"gain_{EDGE_NAMES[edge]}_code_{c}_db" for c in STAGE_CODES for edge in EDGES}
model = echoed(icarus("lna_measure", [f"+code={code}", f"+power_csv={corner.work / 'model_power.csv'}"],
                      "model_measure"),
               ["gain_db", "equation_db", "max_step_db", "p1db_dbm", "iip3_dbm", *edge_figures.values(),
                *(f"gain_code_{c}_db" for c in CHECK_CODES)])
edges_model = {point: model[name] for point, name in edge_figures.items()}
check_errors = {c: model[f"gain_code_{c}_db"] - points_transistors[c]["gain_db"] for c in CHECK_CODES}

if trimmed:
    report("code", code)
    report("gain_error_db", abs(model["gain_db"] - s21_transistors))
report("band_edge_error_db", largest_difference_db(edges_model, edges_transistors))
report("unfitted_error_db", max(abs(error) for error in check_errors.values()))
report("iip3_dbm", model["iip3_dbm"])
report("max_step_db", model["max_step_db"])
report("gain_db", model["gain_db"])
report("p1db_dbm", model["p1db_dbm"])
report("p1db_sweep_dbm", p1db_dbm(list(SWEEP_DBM), sweep))
report("tb_failures", checks["failures"])
report("s21_transistors_db", s21_transistors)
report("s21_equation_db", db(equation_gain(code)))
report("stack_ma", stack_current(code) * 1e3)
for c in sorted({*CHECK_CODES, 15}):
    report(f"stack_code_{c}_model_ma", stack_current(c) * 1e3)
    report(f"stack_code_{c}_transistors_ma", points_transistors[c]["stack"] * 1e3)
for c in CHECK_CODES:
    report(f"s21_code_{c}_db", points_transistors[c]["gain_db"])
    report(f"model_code_{c}_db", model[f"gain_code_{c}_db"])
report("dac_w1", weights[0])
report("dac_w2", weights[1])
report("dac_w3", weights[2])
report("dac_i2_ua", i2 * 1e6)
for (c, edge), s21 in edges_transistors.items():
    report(f"s21_{EDGE_NAMES[edge]}_code_{c}_db", s21)
    report(f"model_{EDGE_NAMES[edge]}_code_{c}_db", edges_model[(c, edge)])
    report(f"shape_{EDGE_NAMES[edge]}_code_{c}_db", shape[c][edge])
report("k3_per_v2", k3_fit)
report("vsat_v", vsat_fit)
report("fit_rms_db", fit_rms_db)
report("nf_4g_db", nf_db)
report("turn_on_us", (max(ton_delay, 0.0) + ton_tau * math.log(1 / TURN_ON_BAND)) * 1e6)
report("gain_sensitivity", sensitivity)
report("ton_delay_ns", ton_delay * 1e9)
report("ton_tau_ns", ton_tau * 1e9)
report("atest_tau_ns", atest_tau * 1e9)

