from lna_bench import (EDGE, PATHS, PIN_RESISTANCE, SPANS, Corner, bits, control, deck_head, macro,
                       report, run, static_pins, tone, transient, trim, write)
from measure import band, db, s_parameters, settling_time, tone_amplitude, gain_db

SOURCE_AMPLITUDE = 1e-3  # -50 dBm available
TOLERANCE_DB = 0.2
FREQUENCIES = {0: 4e9, 1: 7e9}

# TIMELINE
# Supply up from the start and en rising early; the band rises, then falls, each time with the
# code of the band it selects, as the register bank presents it.
EN_AT = 40e-9
BAND_UP_AT = 1.1e-6
BAND_DOWN_AT = 2.4e-6
STOP = 3.7e-6
SETTLED_SPAN = 200e-9

# Bursts as in the turn_on bench, 3 ns long with the first nanosecond skipped for the tanks'
# own start, one each 40 ns. Each path's bursts begin two bursts before its band is selected,
# so the windows show it off before they show it settling; the low band needs none before
# that, as en has settled it by the first change.
BURST_EVERY = 40e-9
BURST_SPAN = 3e-9
SKIPPED_SPAN = 1e-9
POINTS_PER_PERIOD = 10
STACKS = {0: "l.xdut.xls.l1#branch", 1: "l.xdut.xhb.xls.l1#branch"}

corner = Corner()
codes = {level: trim(corner, band=level).code for level in (0, 1)}


def bursts(frequency, start, stop):
    cycles = round(BURST_SPAN * frequency)
    times = []
    while start + cycles / frequency < stop:
        times.append((start, cycles, SOURCE_AMPLITUDE))
        start += BURST_EVERY
    return times


# Phases of each path's tone
low_bursts = bursts(FREQUENCIES[0], BAND_DOWN_AT - 2 * BURST_EVERY, STOP)
high_bursts = bursts(FREQUENCIES[1], BAND_UP_AT - 2 * BURST_EVERY, BAND_DOWN_AT)


# PINS
# Each pin steps at the band changes through the pin resistance with 100 ps edges.
def stepped(pin, levels):
    points = [f"0 {{{levels[0]}*vdd}}"]
    for at, level, previous in ((BAND_UP_AT, levels[1], levels[0]),
                                (BAND_DOWN_AT, levels[2], levels[1])):
        points += [f"{at:.4e} {{{previous}*vdd}}", f"{at + 1e-10:.4e} {{{level}*vdd}}"]
    return [f"V{pin} {pin}_drive 0 PWL({' '.join(points)})",
            f"R{pin} {pin}_drive {pin} {PIN_RESISTANCE}"]


pins = ["* PINS",
        f"Ven en_drive 0 PULSE(0 {{vdd}} {EN_AT} {EDGE} {EDGE} 1 2)",
        f"Ren en_drive en {PIN_RESISTANCE}",
        "Vatest_en atest_en_drive 0 0",
        f"Ratest_en atest_en_drive atest_en {PIN_RESISTANCE}"]
pins += stepped("band", (0, 1, 0))
for index in range(4):
    pins += stepped(f"trim{index}", [bits(codes[level])[index] for level in (0, 1, 0)])

sources = ["* SOURCES AND LOADS"]
for level, train in ((0, low_bursts), (1, high_bursts)):
    rf_in, rf_out = PATHS[level]
    sources += tone(f"Vtone{level}", f"tone{level}", FREQUENCIES[level], train,
                    points_per_period=POINTS_PER_PERIOD)
    sources += [f"Rsource{level} tone{level} {rf_in} 50", f"Rload{level} {rf_out} 0 50"]

probes = ["v(rfout)", "v(tone0)", "v(rfout_hb)", "v(tone1)", STACKS[0], STACKS[1]]
times, (low_out, low_source, high_out, high_source, low_stack, high_stack) = transient(
    corner, "band", "Band changes both ways with the code, supply up", pins, sources, STOP,
    probes, ramp=False, band=None)


# GAIN OF EACH BURST
def burst_gains(train, output, source, frequency):
    ends, gains = [], []
    for start, cycles, amplitude in train:
        window = (start + SKIPPED_SPAN, start + cycles / frequency)
        gains.append(gain_db(tone_amplitude(times, output, frequency, *window),
                             tone_amplitude(times, source, frequency, *window)))
        ends.append(window[1])
    return ends, gains


def settling(train, output, source, frequency, change, stop):
    ends, gains = burst_gains([burst for burst in train if burst[0] > change - 3 * BURST_EVERY
                               and burst[0] < stop], output, source, frequency)
    settled_at, settled_db = settling_time(ends, gains, TOLERANCE_DB, stop - SETTLED_SPAN)
    return (settled_at - change - 5e-11) * 1e6, settled_db


up_us, high_db = settling(high_bursts, high_out, high_source, FREQUENCIES[1], BAND_UP_AT,
                          BAND_DOWN_AT)
down_us, low_db = settling(low_bursts, low_out, low_source, FREQUENCIES[0], BAND_DOWN_AT, STOP)


# STACK CURRENT OF THE UNSELECTED PATH
# Each is read over the last 200 ns before the next change, or before the end, as a time
# average, so that the tone a burst drives through the off path's coils cancels.
def mean_current(values, start, stop):
    chosen = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(chosen) < 4:
        raise SystemExit(f"band: only {len(chosen)} points between {start} and {stop} s")
    area = sum(0.5 * (t2 - t1) * (v1 + v2) for (t1, v1), (t2, v2) in zip(chosen, chosen[1:]))
    return abs(area / (chosen[-1][0] - chosen[0][0]))


off_low = mean_current(low_stack, BAND_DOWN_AT - SETTLED_SPAN, BAND_DOWN_AT)
off_high = max(mean_current(high_stack, BAND_UP_AT - SETTLED_SPAN, BAND_UP_AT),
               mean_current(high_stack, STOP - SETTLED_SPAN, STOP))
on_low = mean_current(low_stack, STOP - SETTLED_SPAN, STOP)
on_high = mean_current(high_stack, BAND_DOWN_AT - SETTLED_SPAN, BAND_DOWN_AT)


# OFF-PATH AND CROSS-BAND GAIN
# Four ports (rfin, rfout, rfin_hb, rfout_hb) at each band level, each band's code held.
ALL_SPAN = (3.1e9, 8.3e9, 53)


def four_ports(level):
    deck = corner.work / f"band_sp{level}.sp"
    lines = deck_head(corner, "Four-port S-parameters with one band selected")
    lines += macro(band=None) + static_pins(codes[level], band=level)
    lines += ["* PORTS"] + [f"V{number} {pin} 0 dc 0 ac 1 portnum {number} z0 50"
                            for number, pin in enumerate(PATHS[0] + PATHS[1], start=1)]
    low, high, points = ALL_SPAN
    lines += control([f"sp lin {points} {low:g} {high:g}",
                      f"wrdata band_sp{level}.dat s_2_1 s_4_3 s_4_1 s_2_3"])
    write(deck, lines)
    run(deck)
    rows = s_parameters(corner.work / f"band_sp{level}.dat")
    if len(rows) != points:
        raise SystemExit(f"band: {len(rows)} points in the four-port sweep, not {points}")
    return rows


def highest_db(rows, column, span):
    low, high = span[:2]
    return max(db(row[column]) for row in band(rows, low, high))


low_selected = four_ports(0)
high_selected = four_ports(1)
# columns after the frequency: s_2_1 (rfin to rfout), s_4_3 (rfin_hb to rfout_hb),
# s_4_1 (rfin to rfout_hb), s_2_3 (rfin_hb to rfout)
report("code", codes[0])
report("code_hb", codes[1])
report("band_up_us", up_us)
report("band_down_us", down_us)
report("gain_hb_db", high_db)
report("gain_db", low_db)
report("off_stack_ua", off_low * 1e6)
report("off_stack_hb_ua", off_high * 1e6)
report("stack_ma", on_low * 1e3)
report("stack_hb_ma", on_high * 1e3)
report("off_gain_db", highest_db(high_selected, 1, SPANS[0]))
report("off_gain_hb_db", highest_db(low_selected, 2, SPANS[1]))
report("cross_to_hb_db", highest_db(high_selected, 3, ALL_SPAN))
report("cross_to_lb_db", highest_db(low_selected, 4, ALL_SPAN))
report("steps", len(times))
