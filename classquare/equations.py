import math

import numpy as np

VACUUM_PERMITTIVITY = 8.8541878128e-12
OXIDE_PERMITTIVITY = 3.9


def oxide_capacitance(tox_nm):
    """Gate oxide capacitance per area (F/um^2)."""
    return OXIDE_PERMITTIVITY * VACUUM_PERMITTIVITY / (tox_nm * 1e-9) * 1e-12


def gate_capacitance(w, l, tox_nm, overlap_per_um):
    """Gate to source capacitance of a saturated device (F): two thirds of the channel plus one overlap."""
    return 2 / 3 * w * l * oxide_capacitance(tox_nm) + overlap_per_um * w


def loop_gain(gm_amplifier, gds_amplifier, gds_load):
    return gm_amplifier / (gds_amplifier + gds_load)


def regulated_output_resistance(gm_cascode, gmb_cascode, gds_cascode, gds_below, gain):
    """Resistance looking into the cascode's drain, with the amplifier of gain 'gain' driving its gate."""
    ro_cascode, ro_below = 1 / gds_cascode, 1 / gds_below
    return ro_cascode + ro_below + (gm_cascode * (1 + gain) + gmb_cascode) * ro_cascode * ro_below


def channel_charge(w, l, cox, gate_high, node, vt):
    """Inversion charge of a closed switch (C), zero when the gate does not reach the node plus VT."""
    return w * l * cox * max(gate_high - node - vt, 0.0)


def injected_charge(w, l, cox, overlap_per_um, gate_high, gate_low, node, vt):
    """Charge a switch leaves on its held node as it opens: half the channel charge plus the overlap over the whole swing.

    The overlap term takes the whole gate swing because that matches the ngspice transient in tests/test_equations.py,
    where the part of the swing after the channel is gone falls about a fifth short.
    """
    return 0.5 * channel_charge(w, l, cox, gate_high, node, vt) + overlap_per_um * w * (gate_high - gate_low)


def settling_tau(capacitance, gm):
    return capacitance / gm


def held_step(charge, capacitance):
    return charge / capacitance


def error_current(gm, step):
    """Change of the held current for a step of the held gate voltage."""
    return gm * step


def check_margin(margins, limit):
    """(passes, worst key, worst margin) over a dict of VDS - VDSAT margins; passes when the worst is at least limit."""
    if not margins:
        raise ValueError("no margins to check")
    key = min(margins, key=lambda name: margins[name] if math.isfinite(margins[name]) else -math.inf)
    return margins[key] >= limit, key, margins[key]


def check_settling(taus, gap, count=5):
    """(passes, worst key, worst count * tau) over a dict of time constants; passes when count * tau fits in gap."""
    if not taus:
        raise ValueError("no time constants to check")
    key = max(taus, key=lambda name: taus[name] if math.isfinite(taus[name]) else math.inf)
    return count * taus[key] <= gap, key, count * taus[key]


def settled_error(time, tau):
    """Fraction of a step still unsettled after time."""
    return math.exp(-time / tau)


def squarer_law(io, r3, current):
    """Square-law output of the Bult squarer: M1 and M2 at io each for no input, M3 at r3 times M1.

    Im = (1 + r3) io + (r3 - 1) Ii/2 + (1 + r3) Ii^2/16 io, the paper's Io + Ii^2/4 Io only at r3 = 1.
    """
    return (1 + r3) * io + (r3 - 1) * current / 2 + (1 + r3) * current**2 / (16 * io)


def squarer_coefficients(io, r3):
    """(c0, c1, c2) of the square-law output."""
    return (1 + r3) * io, (r3 - 1) / 2, (1 + r3) / (16 * io)


def quadratic_fit(currents, outputs):
    """(c0, c1, c2) of the least-squares parabola through the outputs."""
    c2, c1, c0 = np.polyfit(currents, outputs, 2)
    return float(c0), float(c1), float(c2)


def switch_conductance(nmos, pmos, node, high, low):
    """On-conductance at zero VDS of a switch with both ends at node: an NMOS half with its gate at high, a PMOS half
    with its gate at low, or both (a transmission gate). Either half may be None."""
    conductance = 0.0
    if nmos is not None:
        conductance += nmos.gds(high - node, node - low, 0.0)
    if pmos is not None:
        conductance += pmos.gds(node - low, high - node, 0.0)
    if conductance <= 0:
        raise ValueError(f"a switch with no conducting half at {node:g} V")
    return conductance


def switched_gate_capacitance(w, l, tox_nm, overlap_per_um):
    """Charge per volt that a driver puts on a switch's gate (F): the whole channel and both overlaps."""
    return w * l * oxide_capacitance(tox_nm) + 2 * overlap_per_um * w


def ramp_delay(capacitance, swing, current):
    """Time for a constant current to move a node by swing (s)."""
    if current <= 0:
        raise ValueError("a ramp needs a positive current")
    return capacitance * swing / current


def held_output_resistance(output_gds, output_gm, gain):
    """Closed-loop resistance of a node held by output devices whose gates an amplifier of gain 'gain' drives."""
    return 1 / (output_gds + gain * output_gm)


def miller_second_pole(output_gm, miller, gates, load):
    """Second pole (rad/s) of a Miller-compensated two-stage loop with the gates' and the load's capacitance."""
    return output_gm * miller / (gates * miller + load * (gates + miller))


def phase_margin(unity, second):
    """Phase margin (degrees) of a two-pole loop with unity-gain frequency unity and second pole second."""
    return 90 - math.degrees(math.atan(unity / second))
