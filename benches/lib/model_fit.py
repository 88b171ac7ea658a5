import math

import waveform as wf
from waveform import MeasureError

US = 1e-6
NS = 1e-9
CLOAD = 20e-12

# front deck: IN rises at 12 us and falls at 14 us
FRONT_RISE = 12 * US
FRONT_FALL = 14 * US

# level-up deck: PON rises at 12 and 18 us and falls at 15 and 21 us, the first code before 16.5 us
SEQUENCES = ((12 * US, 15 * US), (18 * US, 21 * US))
SETTLED_AFTER = 2.9 * US
RETURNED_AFTER = 0.9 * US
CHARGE_BEFORE = 0.1 * US

# the ramp start is extrapolated from these drives, where M6 is still off and OUT has not moved
RAMP_LOW = 0.3
RAMP_HIGH = 0.9

# node deck: gp6 falls by the drive at 11 us with OUT at VSS, OUT rises at 11.5 us, gp6 falls by the step at 12 us
CHARGE_DRIVE = 11 * US
CHARGE_OUT = 11.5 * US
CHARGE_STEP = 12 * US
CHARGE_SPAN = 0.4 * US

# The leakage into gp6 decays over milliseconds after an edge, as the leg nodes settle, so it is averaged over the
# same window of the hold as the whole part's droop is.
HOLD_FROM = 0.2e-3
HOLD_TO = 10e-3

# device sweeps: the triode fit spans the gate drives of a trimmed part, the saturation fit the currents of an OUT edge
TRIODE_DRIVES = (2.8, 4.0)
TRIODE_CURRENT = 1e-3
SATURATION_CURRENTS = (0.5e-3, 4e-3)


class FitError(Exception):
    pass


def front_timing(data, vdd):
    """Delays of the translator and the dead-time block from the input pin's 50% crossing."""
    time = data["time"]
    in_half = vdd / 2
    vddl_half = wf.value_at(time, data["vddl"], FRONT_RISE) / 2
    gn3_high = wf.value_at(time, data["gn3"], FRONT_RISE - 10 * NS)
    if gn3_high < vddl_half:
        raise MeasureError(f"GN3 rests at {gn3_high:.3g} V before the rising input, not high")
    gn3_half = gn3_high / 2

    rise = wf.crossing(time, data["in"], in_half, "rise", FRONT_RISE - 10 * NS, FRONT_FALL)
    fall = wf.crossing(time, data["in"], in_half, "fall", FRONT_FALL - 10 * NS)
    figures = {
        "d_pon_rise": wf.crossing(time, data["pon"], vddl_half, "rise", rise, FRONT_FALL) - rise,
        "d_gn3_fall": wf.crossing(time, data["gn3"], gn3_half, "fall", rise, FRONT_FALL) - rise,
        "d_pon_fall": wf.crossing(time, data["pon"], vddl_half, "fall", fall) - fall,
        "d_gn3_rise": wf.crossing(time, data["gn3"], gn3_half, "rise", fall) - fall,
        "gn3_high": gn3_high,
    }
    low = wf.crossing(time, data["gn3"], 0.1 * gn3_high, "rise", fall)
    high = wf.crossing(time, data["gn3"], 0.9 * gn3_high, "rise", low)
    figures["gn3_edge"] = high - low
    return figures


def charge(time, current, start, stop):
    # the supply's branch current is negative while it delivers
    return -wf.integral(time, current, start, stop)


def sequence(data, pon_rise, pon_fall):
    time = data["time"]
    vpp = wf.value_at(time, data["vpp"], pon_rise)
    vddl_half = wf.value_at(time, data["vddl"], pon_rise) / 2
    drive = wf.difference(data["vpp"], data["gp6"])

    up = wf.crossing(time, data["pon"], vddl_half, "rise", pon_rise - 5 * NS, pon_fall)
    vgn2_up = wf.crossing(time, data["vgn2"], vddl_half, "rise", up, pon_fall)
    vgn2_down = wf.crossing(time, data["vgn2"], vddl_half, "fall", vgn2_up, pon_fall)
    low = wf.crossing(time, drive, RAMP_LOW, "rise", up, pon_fall)
    high = wf.crossing(time, drive, RAMP_HIGH, "rise", low, pon_fall)
    ramp_start = low - RAMP_LOW * (high - low) / (RAMP_HIGH - RAMP_LOW)
    settled = wf.value_at(time, drive, pon_rise + SETTLED_AFTER)

    down = wf.crossing(time, data["pon"], vddl_half, "fall", pon_fall - 5 * NS)
    before = wf.value_at(time, drive, down)
    start = wf.crossing(time, drive, 0.9 * before, "fall", down)
    end = wf.crossing(time, drive, 0.1 * before, "fall", start)
    spread = (end - start) / 0.8

    rise_window = (pon_rise - CHARGE_BEFORE, pon_rise + SETTLED_AFTER)
    fall_window = (pon_fall - CHARGE_BEFORE, pon_fall + RETURNED_AFTER)
    load_gain = CLOAD * (wf.value_at(time, data["load"], rise_window[1]) - wf.value_at(time, data["load"], rise_window[0]))
    return {
        "vpp": vpp,
        "d_vgn2": vgn2_up - up,
        "t_meter": vgn2_down - vgn2_up,
        "d_leg_start": ramp_start - vgn2_up,
        "drive": settled,
        "drive_before_fall": before,
        "d_return_start": start - 0.1 * spread - down,
        "d_return_end": end + 0.1 * spread - down,
        "overhead_rise": charge(time, data["ivpp"], *rise_window) - load_gain,
        "overhead_fall": charge(time, data["ivpp"], *fall_window),
    }


def line(x1, y1, x2, y2):
    if x1 == x2:
        raise FitError("two points at the same abscissa give no line")
    slope = (y2 - y1) / (x2 - x1)
    return slope, y1 - slope * x1


def levelup_parameters(first, second, first_code, second_code, node):
    """Charges of the legs, timing of the sequence and the charge overheads, from two codes."""
    if first_code == second_code:
        raise FitError("the two sequences ran at the same code")
    c_gp6, c_gd = node["c_gp6"], node["c_gd"]
    removed = [c_gp6 * run["drive"] + c_gd * run["vpp"] for run in (first, second)]
    q_unit, q_base = line(first_code, removed[0], second_code, removed[1])
    if q_unit <= 0:
        raise FitError(f"the higher code removed less charge ({q_unit:.3g} C a unit)")
    c_rise, q_rise = line(first["drive"], first["overhead_rise"], second["drive"], second["overhead_rise"])
    c_fall, q_fall = line(first["drive_before_fall"], first["overhead_fall"], second["drive_before_fall"], second["overhead_fall"])
    mean = lambda name: (first[name] + second[name]) / 2
    return {
        "d_vgn2": mean("d_vgn2"),
        "d_leg_start": mean("d_leg_start"),
        "t_meter": mean("t_meter"),
        "d_return_start": mean("d_return_start"),
        "d_return_end": mean("d_return_end"),
        "q_unit": q_unit,
        "q_base": q_base,
        "q_rise": q_rise,
        "c_rise": c_rise,
        "q_fall": q_fall,
        "c_fall": c_fall,
    }


def average(time, values, start, stop):
    return wf.integral(time, values, start, stop) / (stop - start)


def node_parameters(data, drive, step):
    """gp6 capacitances, the net leakage into gp6 and the static VPP currents."""
    time = data["time"]

    def moved(current, start):
        # charge that the forcing source takes from the node (its branch current is negative then)
        return -wf.integral(time, current, start - 10 * NS, start + CHARGE_SPAN)

    c_gp6 = moved(data["charge_drive"], CHARGE_DRIVE) / drive
    c_gd = moved(data["charge_drive"], CHARGE_OUT) / data["vpp_value"]
    c_hold = moved(data["charge_drive"], CHARGE_STEP) / step
    if min(c_gp6, c_hold) <= 0 or c_gd < 0:
        raise FitError(f"gp6 capacitances of {c_gp6:.3g}, {c_hold:.3g} and {c_gd:.3g} F are not physical")
    hold = (CHARGE_DRIVE + HOLD_FROM, CHARGE_DRIVE + HOLD_TO)
    return {
        "c_gp6": c_gp6,
        "c_gd": c_gd,
        "c_hold": c_hold,
        "i_leak": -average(time, data["high_drive"], *hold),
        "i_static_high": -average(time, data["high_supply"], *hold),
        "i_static_low": -average(time, data["low_supply"], *hold),
    }


def triode_parameters(drives, drops, current=TRIODE_CURRENT, span=TRIODE_DRIVES):
    """beta and threshold of I = beta*((drive - vth)*x - x*x/2), least squares over the span of drives."""
    rows = [(x * (v - x / 2), -x) for v, x in zip(drives, drops) if span[0] <= v <= span[1]]
    if len(rows) < 2:
        raise FitError(f"fewer than two points of the triode sweep lie between {span[0]} and {span[1]} V")
    # normal equations for current = beta*a + (beta*vth)*b
    saa = sum(a * a for a, _ in rows)
    sab = sum(a * b for a, b in rows)
    sbb = sum(b * b for _, b in rows)
    sa = sum(a * current for a, _ in rows)
    sb = sum(b * current for _, b in rows)
    determinant = saa * sbb - sab * sab
    if abs(determinant) < 1e-30 * max(saa * sbb, 1e-300):
        raise FitError("the triode sweep does not separate beta from the threshold")
    beta = (sa * sbb - sb * sab) / determinant
    beta_vth = (saa * sb - sab * sa) / determinant
    if beta <= 0:
        raise FitError(f"the triode fit gives beta {beta:.3g} A/V2")
    return beta, beta_vth / beta


def saturation_parameters(gates, currents, band=SATURATION_CURRENTS):
    """beta and threshold of I = beta/2*(gate - vth)**2, from the square root of the current over a band of currents."""
    points = [(v, math.sqrt(i)) for v, i in zip(gates, currents) if band[0] <= i <= band[1]]
    if len(points) < 2:
        raise FitError(f"fewer than two points of the sweep lie between {band[0]:g} and {band[1]:g} A")
    n = len(points)
    mean_v = sum(v for v, _ in points) / n
    mean_r = sum(r for _, r in points) / n
    svv = sum((v - mean_v) ** 2 for v, _ in points)
    if svv == 0:
        raise FitError("the saturation sweep has one gate voltage")
    slope = sum((v - mean_v) * (r - mean_r) for v, r in points) / svv
    if slope <= 0:
        raise FitError("the current falls as the gate rises")
    return 2 * slope * slope, mean_v - mean_r / slope


def drop_at(beta, vth, drive, current=TRIODE_CURRENT):
    overdrive = drive - vth
    discriminant = overdrive * overdrive - 2 * current / beta
    if overdrive <= 0 or discriminant < 0:
        return math.inf
    return overdrive - math.sqrt(discriminant)


def error_pct(model, reference):
    if reference == 0:
        raise FitError("the transistor figure is zero, so no relative error can be taken")
    return abs(model - reference) / abs(reference) * 100
