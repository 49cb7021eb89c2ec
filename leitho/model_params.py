"""Model parameters from the block simulations"""

import numpy as np

KELVIN = 273.15
REFERENCE = 27.0            # C
BOLTZMANN_OVER_Q = 8.617333262e-5
CAPACITOR_GROUPS = ("ptat", "vbe", "cal", "int1", "smp2", "int2", "sum1", "sum2")

# worst fit residuals that a sample may leave, V
VBE_RESIDUAL = 50e-6
DVBE_RESIDUAL = 5e-6
LADDER_RESIDUAL = 1 / 40     # of the smallest segment's voltage, the LSB


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (np.asarray(temp) + KELVIN)


def vbe_terms(temp):
    """Columns of VBE = vg0*(1 - T/Tr) + vbe_ref*T/Tr - eta*Vt*ln(T/Tr)."""
    ratio = (np.asarray(temp) + KELVIN) / (REFERENCE + KELVIN)
    return np.column_stack((1 - ratio, ratio, -thermal_voltage(temp) * np.log(ratio)))


def dvbe_terms(temp):
    """Columns of dVBE = Vt*ln(n) + offset + curvature*(T - Tr)^2.

    The curvature term takes up the base current and the source pair's ratio, which move with
    temperature.
    """
    temp = np.asarray(temp)
    return np.column_stack((thermal_voltage(temp), np.ones_like(temp), (temp - REFERENCE) ** 2))


def quadratic_terms(temp):
    delta = np.asarray(temp) - REFERENCE
    return np.column_stack((np.ones_like(delta), delta, delta ** 2))


def cubic_terms(temp):
    delta = np.asarray(temp) - REFERENCE
    return np.column_stack((np.ones_like(delta), delta, delta ** 2, delta ** 3))


def least_squares(terms, values, limit, what):
    coefficients, *_ = np.linalg.lstsq(terms, values, rcond=None)
    residual = float(np.max(np.abs(terms @ coefficients - values)))
    if limit is not None and residual > limit:
        raise ValueError(f"the fit of {what} leaves {residual * 1e6:.1f} uV, more than {limit * 1e6:.0f} uV")
    return coefficients, residual


def fit(blocks):
    """Equation coefficients of one sample, and the worst residual of each fit."""
    params = {}
    residuals = {}

    (params["vbe_vg0"], params["vbe_ref"], params["vbe_eta"]), residuals["vbe"] = least_squares(
        vbe_terms(blocks.temp), blocks.vbe, VBE_RESIDUAL, "VBE")
    (params["dvbe_ln_ratio"], params["dvbe_offset"], params["dvbe_curvature"]), residuals["dvbe"] = least_squares(
        dvbe_terms(blocks.temp), blocks.dvbe, DVBE_RESIDUAL, "dVBE")

    ladder = [("ladder_zero", blocks.vcal_zero)] + [(f"ladder_bit{k}", row) for k, row in enumerate(blocks.vcal_bits)]
    worst = 0.0
    lsb = float(np.min(np.abs(blocks.vcal_bits[0])))
    for name, values in ladder:
        coefficients, residual = least_squares(cubic_terms(blocks.ladder_temp), values, LADDER_RESIDUAL * lsb, name)
        for order, value in enumerate(coefficients):
            params[f"{name}_c{order}"] = value
        worst = max(worst, residual)
    residuals["ladder"] = worst

    # the polarity switch: -127 must be the negative of the sum of its segments
    positive = blocks.vcal_zero + blocks.vcal_bits.sum(axis=0)
    residuals["polarity"] = float(np.max(np.abs(blocks.vcal_negative + positive)))
    if residuals["polarity"] > 0.01 * float(np.max(positive)):
        raise ValueError(f"the word -127 gives {blocks.vcal_negative}, not the negative of {positive}")

    for k in (1, 2):
        gain, _ = least_squares(quadratic_terms(blocks.ladder_temp), 20 * np.log10(blocks.ota_gain[k - 1]), None, "gain")
        offset, _ = least_squares(quadratic_terms(blocks.ladder_temp), blocks.ota_offset[k - 1], None, "offset")
        for order in range(3):
            params[f"ota{k}_gain_db_c{order}"] = gain[order]
            params[f"ota{k}_offset_c{order}"] = offset[order]

    params["comparator_offset"] = blocks.comparator_offset
    for group in CAPACITOR_GROUPS:
        params[f"cap_{group}"] = blocks.capacitors[group]

    # core current at the corner's temperature scales the node conductance over the sweep
    params["corner_temp"] = blocks.corner_temp
    params["core_current"] = float(np.interp(blocks.corner_temp, blocks.temp, blocks.core_current))
    (params["core_current_ref"], params["core_current_exp"]), _ = least_squares(
        np.column_stack((np.ones_like(blocks.temp), np.log((blocks.temp + KELVIN) / (REFERENCE + KELVIN)))),
        np.log(blocks.core_current), None, "core current")
    params["core_current_ref"] = float(np.exp(params["core_current_ref"]))
    params["node1_conductance"], params["node8_conductance"] = blocks.node_conductance
    params["node1_capacitance"], params["node8_capacitance"] = blocks.node_capacitance
    return {name: float(value) for name, value in params.items()}, residuals


def header(params, note):
    """The parameters as a SystemVerilog include of real localparams."""
    lines = [f"// {note}"]
    for name, value in params.items():
        lines.append(f"localparam real {name.upper()} = {value:.12e};")
    return "\n".join(lines) + "\n"
