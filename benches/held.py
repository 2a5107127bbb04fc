import argparse
import math

from lna_bench import (ESD_PAIR, PATHS, SPANS, WIDE_STOP, Corner, band_of, control, deck_head,
                       device_size, echoed, esd_pair, macro, noise_analysis, noise_source_and_load,
                       out_of_band_analyses, out_of_band_s21, ports, report, run, static_pins,
                       trim, write)
from measure import band, db, noise_figure_db, read_columns, rollett, s_parameters

# The esd bench runs this bench with the pad ring's diode pair at rfin and rfout, trim included,
# and held_hb runs it in the high band.
parser = argparse.ArgumentParser()
parser.add_argument("--esd", action="store_true")
parser.add_argument("--band", type=int, default=0, choices=(0, 1))
options = parser.parse_args()
esd = options.esd
selected = band_of(options.band)
level = selected.level
low, high, points = SPANS[level]
wide_stop = WIDE_STOP[level]
if esd and level:
    raise SystemExit("held: the pad ring's diodes are modelled at rfin and rfout only")

corner = Corner()

# ESD DIODES ALONE
# The pair's capacitance at rfin shows that the corner header loaded the kit's diodes.
if esd:
    deck = corner.work / "held_esd.sp"
    lines = deck_head(corner, "Capacitance of the pad ring's diode pair at 4 GHz")
    lines += ["Vsupply vdd 0 {vdd}", "Vpad pad 0 dc 0 ac 1"]
    lines += [line.replace(" rfin ", " pad ") for line in esd_pair() if " rfin " in line]
    lines += control(["ac lin 1 4e9 4e9",
                      "let esd_ff = -imag(i(Vpad)) / (2 * pi * 4e9) * 1e15",
                      'echo "esd_ff = $&esd_ff"'])
    write(deck, lines)
    esd_ff = echoed(run(deck), ["esd_ff"])["esd_ff"]
    if esd_ff <= 0:
        raise SystemExit(f"held: the {' and '.join(ESD_PAIR)} pair reads {esd_ff:.4g} fF")
    report("esd_pair_ff", esd_ff)

code = trim(corner, esd=esd, band=level).code
report("code", code)

# S-PARAMETERS
# The peak sweep spans the band's neighbours at 50 MHz, so the response's centre can be read
# against the band. Both bands report the 2.45 and 5.5 GHz points, which lie below each band.
PEAK_SPAN = {0: (2e9, 6e9, 81), 1: (4e9, 10e9, 121)}[level]
deck = corner.work / "held_sp.sp"
lines = deck_head(corner, "S-parameters with the trim code held")
lines += macro(esd=esd, band=level) + static_pins(code, band=level) + ports(level)
lines += control([f"sp dec 50 1e8 {wide_stop:g}",
                  "wrdata wide.dat s_1_1 s_1_2 s_2_1 s_2_2",
                  f"sp lin {points} {low:g} {high:g}",
                  "wrdata band.dat s_1_1 s_1_2 s_2_1 s_2_2",
                  f"sp lin {PEAK_SPAN[2]} {PEAK_SPAN[0]:g} {PEAK_SPAN[1]:g}",
                  "wrdata peak.dat s_1_1 s_1_2 s_2_1 s_2_2"]
                 + out_of_band_analyses())
write(deck, lines)
run(deck)

wide = s_parameters(corner.work / "wide.dat")
stability = [rollett(*point[1:]) for point in band(wide, 1e8, wide_stop)]
report("k_min", min(k for k, delta in stability))
report("delta_max", max(delta for k, delta in stability))

in_band = band(s_parameters(corner.work / "band.dat"), low, high)
if len(in_band) != points:
    raise SystemExit(f"held: the band sweep has {len(in_band)} points, not {points}")
report("s21_min_db", min(db(s21) for f, s11, s12, s21, s22 in in_band))
report("s21_max_db", max(db(s21) for f, s11, s12, s21, s22 in in_band))
centre = [db(s21) for f, s11, s12, s21, s22 in in_band if abs(f - selected.frequency_hz) < 1e6]
if len(centre) != 1:
    raise SystemExit(f"held: the band sweep has no point at {selected.frequency_hz / 1e9:g} GHz")
report("s21_centre_db", centre[0])
report("s21_ripple_db", max(abs(db(s21) - centre[0]) for f, s11, s12, s21, s22 in in_band))
report("s11_max_db", max(db(s11) for f, s11, s12, s21, s22 in in_band))
report("s22_max_db", max(db(s22) for f, s11, s12, s21, s22 in in_band))

peak = band(s_parameters(corner.work / "peak.dat"), PEAK_SPAN[0], PEAK_SPAN[1])
if len(peak) != PEAK_SPAN[2]:
    raise SystemExit(f"held: the peak sweep has {len(peak)} points, not {PEAK_SPAN[2]}")
peak_frequency, peak_db = max(((f, db(s21)) for f, s11, s12, s21, s22 in peak),
                              key=lambda point: point[1])
report("s21_peak_ghz", peak_frequency / 1e9)
report("s21_peak_db", peak_db)

for label, s21_db in out_of_band_s21(corner.work).items():
    report(f"s21_{label}_db", s21_db)

# NOISE
deck = corner.work / "held_noise.sp"
lines = deck_head(corner, "Noise figure with the trim code held")
lines += macro(esd=esd, band=level) + static_pins(code, band=level)
lines += noise_source_and_load(corner.temperature, level)
lines += control(noise_analysis(band=level))
write(deck, lines)
run(deck)
noise = read_columns(corner.work / "noise.dat", 2)
if len(noise) != points:
    raise SystemExit(f"held: the noise sweep has {len(noise)} points, not {points}")
report("nf_max_db", max(noise_figure_db(row[1]) for row in noise))

# SUPPLY POWER AND BIAS POINT
# Idle current comes from a transient, because a failed operating point would
# silently leave the bias in its zero state.
# Core-side nets: the drawn core's supply strap drops some millivolts before M2's source.
# The high band's leaf sits behind its wire-load estimates in lna_hb.
BIAS_NETS = {0: {"vdd": "v(xdut.vdd_core)", "d1": "v(xdut.d1)", "g1": "v(xdut.g1)",
                 "src": "v(xdut.src)", "d2": "v(xdut.d2)", "g2": "v(xdut.g2)"},
             1: {"vdd": "v(xdut.xhb.vdd_amp)", "d1": "v(xdut.xhb.d1)", "g1": "v(xdut.xhb.g1)",
                 "src": "v(xdut.xhb.src)", "d2": "v(xdut.xhb.d2)", "g2": "v(xdut.xhb.g2)"}}[level]
STACK = {0: "i(l.xdut.xls.l1)", 1: "i(l.xdut.xhb.xls.l1)"}[level]
AMPLIFIER = {0: "lna_amp", 1: "lna_amp_hb"}[level]
DEVICES = {0: ("M1", "M2", "Rf"), 1: ("M1_hb", "M2_hb", "Rf_hb")}[level]


def bias_point(code, name):
    deck = corner.work / f"{name}.sp"
    lines = deck_head(corner, "Supply power and bias point with the trim code held")
    lines += macro(ramp=True, esd=esd, band=level) + static_pins(code, band=level)
    rf_in, rf_out = PATHS[level]
    lines += [f"Rsource {rf_in} 0 50", f"Rload {rf_out} 0 50"]
    measures = ["tran 1n 3u",
                "let supply_power = -i(Vsupply) * v(supply)",
                "meas tran power_w avg supply_power from=2u to=3u",
                f"meas tran stack avg {STACK} from=2u to=3u",
                'echo "power_w = $&power_w"',
                'echo "stack = $&stack"']
    for net, probe in BIAS_NETS.items():
        measures += [f"meas tran {net}_v avg {probe} from=2u to=3u", f'echo "{net}_v = $&{net}_v"']
    lines += control(measures)
    write(deck, lines)
    return echoed(run(deck), ["power_w", "stack"] + [f"{net}_v" for net in BIAS_NETS])


# M1 and M2 are rebuilt from their schematic sizes at the measured terminal voltages, because
# the extracted core renumbers its devices. The drain currents must come back as the stack
# current, which checks the nets and the sizes. M2 also carries what Rf passes from d2 to g2,
# the offset current of the high band, so Rf is rebuilt beside it.
# The rebuilt devices take no mismatch draw of their own (mm_ok=0); each is rebuilt a second
# time 2 nm longer, which gives its current's sensitivity to the kit's length draw.
def operating_point(point, name):
    m1 = device_size(AMPLIFIER, DEVICES[0])
    m2 = device_size(AMPLIFIER, DEVICES[1])
    rf = device_size(AMPLIFIER, DEVICES[2], keys=("w", "l", "model"))
    deck = corner.work / f"{name}.sp"
    lines = ["Operating point of M1 and M2 at the bias measured in the macro",
             f".include {corner.header}",
             f"XM1 d1 g1 src 0 {m1['model']} w={m1['w']} l={m1['l']} ng={m1['ng']} mm_ok=0",
             f"XM2 d2 g2 vdd vdd {m2['model']} w={m2['w']} l={m2['l']} ng={m2['ng']} mm_ok=0",
             f"Vd1 d1 0 {point['d1_v']:.6f}",
             f"Vg1 g1 0 {point['g1_v']:.6f}",
             f"Vsrc src 0 {point['src_v']:.6f}",
             f"Vvdd vdd 0 {point['vdd_v']:.6f}",
             f"Vd2 d2 0 {point['d2_v']:.6f}",
             f"Vg2 g2 0 {point['g2_v']:.6f}",
             f"XM1L d1l g1 src 0 {m1['model']} w={m1['w']} l={longer(m1['l'])} ng={m1['ng']} mm_ok=0",
             f"XM2L d2l g2 vdd vdd {m2['model']} w={m2['w']} l={longer(m2['l'])} ng={m2['ng']} mm_ok=0",
             f"Vd1l d1l 0 {point['d1_v']:.6f}",
             f"Vd2l d2l 0 {point['d2_v']:.6f}",
             f"XRf d2 rf_g2 0 {rf['model']} w={rf['w']} l={rf['l']} b=0",
             f"Vrf_g2 rf_g2 0 {point['g2_v']:.6f}"]
    quantities = {"m1_id": "-i(Vd1)", "m1_vdsat": "@n.xm1.nsg13_lv_nmos[vdss]",
                  "m1_gm": "@n.xm1.nsg13_lv_nmos[gm]",
                  "m2_id": "-i(Vd2)", "m2_vdsat": "@n.xm2.nsg13_lv_pmos[vdss]",
                  "m2_gm": "@n.xm2.nsg13_lv_pmos[gm]", "rf_i": "i(Vrf_g2)",
                  "m1_id_long": "-i(Vd1l)", "m2_id_long": "-i(Vd2l)"}
    measures = ["op"]
    for quantity, probe in quantities.items():
        measures += [f"let {quantity} = {probe}", f'echo "{quantity} = $&{quantity}"']
    lines += control(measures)
    write(deck, lines)
    values = echoed(run(deck), list(quantities))
    expected = {"m1": point["stack"], "m2": point["stack"] + values["rf_i"]}
    for device, size in (("m1", m1), ("m2", m2)):
        current = abs(values[f"{device}_id"])
        gm_id = abs(values[f"{device}_gm"]) / current
        per_length = abs(values[f"{device}_id_long"] / values[f"{device}_id"] - 1)
        sigma = mismatch_sigma(size, gm_id, per_length)
        tolerance = 0.03 + (4 * sigma if corner.mismatch else 0.0)
        if not (1 - tolerance) * expected[device] <= current <= (1 + tolerance) * expected[device]:
            raise SystemExit(f"held: {device.upper()} rebuilt at the measured bias draws "
                             f"{current * 1e3:.3f} mA against {expected[device] * 1e3:.3f} mA "
                             f"(tolerance {tolerance * 100:.1f} %)")
    return values


# MISMATCH OF THE DRAWN DEVICES
# The kit's per-device mismatch (sg13g2_moslv_mismatch.lib): threshold in V um and mobility
# factor in um over the instance's whole gate area, and one draw of the length per instance,
# 2 nm whatever its size. The extracted low-band core holds each finger as a device of its own,
# so M1 and M2 average 54 and 23 length draws; the high band's schematic leaf holds M1_hb and
# M2_hb each as one instance of all its fingers, which takes a single draw. A sample's drawn
# device is off the nominal rebuilt one by these draws, so under mismatch the current check
# allows four standard deviations of them on top of its 3 %. With the threshold term alone,
# 14 of 240 high-band runs at the fast corners and slow_hot failed the check by 4 to 7 %.
MISMATCH = {"sg13_lv_nmos": {"vth_v_um": 0.0039, "factor_um": 0.005},
            "sg13_lv_pmos": {"vth_v_um": 0.0022, "factor_um": 0.0033}}
LENGTH_DRAW_NM = 2.0
FINGERS_DRAWN_APART = {0: True, 1: False}[level]


def longer(length):
    """A length in um as the schematic writes it, LENGTH_DRAW_NM longer."""
    return f"{float(length.rstrip('u')) + LENGTH_DRAW_NM * 1e-3:.4f}u"


def mismatch_sigma(size, gm_id, per_length):
    """Relative standard deviation of a drawn device's current from the kit's mismatch draws;
    per_length is the relative change of the current for one length draw's sigma."""
    area_um2 = float(size["w"].rstrip("u")) * float(size["l"].rstrip("u"))
    draws = MISMATCH[size["model"]]
    threshold = draws["vth_v_um"] / math.sqrt(area_um2) * gm_id
    factor = draws["factor_um"] / math.sqrt(area_um2)
    instances = int(size["ng"]) if FINGERS_DRAWN_APART else 1
    length = per_length / math.sqrt(instances)
    return math.sqrt(threshold ** 2 + factor ** 2 + length ** 2)


point = bias_point(code, "held_power")
device = operating_point(point, "held_devices")
m1_vds = point["d1_v"] - point["src_v"]
m2_vsd = point["vdd_v"] - point["d2_v"]
report("power_mw", point["power_w"] * 1e3)
report("stack_ma", point["stack"] * 1e3)
report("m1_vds_v", m1_vds)
report("m1_vdsat_v", device["m1_vdsat"])
report("m1_headroom_v", m1_vds - device["m1_vdsat"])
report("m1_gm_id", device["m1_gm"] / abs(device["m1_id"]))
report("m2_vsd_v", m2_vsd)
report("m2_headroom_v", m2_vsd - abs(device["m2_vdsat"]))
report("m2_gm_id", device["m2_gm"] / abs(device["m2_id"]))
report("m2_offset_v", point["d2_v"] - point["g2_v"])

# The highest code leaves M1 the least drain voltage, and the two ends of the code range
# bound M2's own margin.
top = bias_point(15, "held_power_top")
top_device = operating_point(top, "held_devices_top")
report("m1_headroom_top_v", top["d1_v"] - top["src_v"] - top_device["m1_vdsat"])
report("m2_headroom_top_v", top["vdd_v"] - top["d2_v"] - abs(top_device["m2_vdsat"]))
report("power_top_mw", top["power_w"] * 1e3)

bottom = bias_point(0, "held_power_bottom")
bottom_device = operating_point(bottom, "held_devices_bottom")
report("m2_headroom_bottom_v", bottom["vdd_v"] - bottom["d2_v"] - abs(bottom_device["m2_vdsat"]))
