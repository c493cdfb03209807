#!/usr/bin/env python3
"""Reference model of the 6 m AWG34 twinax and the bench cable fitted to it."""
import argparse
import math
import sys

import numpy as np

# full-length line, one side
LENGTH_M = 6.0
VELOCITY = 0.74 * 299_792_458.0
Z0 = 50.0
RDC = 0.86 * LENGTH_M  # AWG34 copper, 0.86 ohm/m at 20 C
DELAY_S = LENGTH_M / VELOCITY

# loss targets between 50 ohm ends
LOSS_1GHZ_DB = 25.0
LOSS_100MHZ_DB = 7.5

# realisation
SECTIONS = 6
CORNERS_PER_DECADE = 2
CORNER_RANGE_HZ = (1e6, 30e9)
FIT_RANGE_HZ = (1e6, 4e9)
PHASE_WEIGHT = 0.25
LATENCY_CUT_S = 25e-9

TABLE_HZ = (10e6, 100e6, 320e6, 640e6, 1e9)


def line_abcd(freq, skin, tan_delta):
    # R0 + Rs sqrt(f) (1+j) + jwL in series, G = w C tan_d in shunt
    omega = 2 * np.pi * freq
    series = RDC + skin * np.sqrt(freq) * (1 + 1j) + 1j * omega * Z0 * DELAY_S
    shunt = omega * DELAY_S / Z0 * (tan_delta + 1j)
    gamma = np.sqrt(series * shunt)
    impedance = np.sqrt(series / shunt)
    abcd = np.array([[np.cosh(gamma), impedance * np.sinh(gamma)],
                     [np.sinh(gamma) / impedance, np.cosh(gamma)]])
    return abcd, impedance


def cascade(*stages):
    total = stages[0]
    for stage in stages[1:]:
        total = np.einsum("ij...,jk...->ik...", total, stage)
    return total


def transfer(abcd):
    # 2 Vout / Vs between 50 ohm source and load
    (a, b), (c, d) = abcd
    return 2 / (a + b / Z0 + c * Z0 + d)


def input_impedance(abcd):
    (a, b), (c, d) = abcd
    return (a * Z0 + b) / (c * Z0 + d)


def loss_db(h):
    return -20 * np.log10(np.abs(h))


def reference(freq, skin, tan_delta):
    return line_abcd(np.asarray(freq, dtype=float), skin, tan_delta)[0]


def solve_reference():
    # Newton on (Rs, tan_d) for the two loss targets
    guess = np.array([8e-3, 2.5e-3])
    freqs = np.array([1e9, 100e6])
    target = np.array([LOSS_1GHZ_DB, LOSS_100MHZ_DB])
    for _ in range(50):
        value = loss_db(transfer(reference(freqs, *guess)))
        error = value - target
        if np.max(np.abs(error)) < 1e-9:
            return guess
        jacobian = np.empty((2, 2))
        for column in range(2):
            step = guess.copy()
            step[column] *= 1 + 1e-6
            jacobian[:, column] = (loss_db(transfer(reference(freqs, *step))) - value) / (guess[column] * 1e-6)
        guess = guess - np.linalg.solve(jacobian, error)
    raise RuntimeError("reference fit did not converge")


def unwrapped_phase(freq, h):
    # unwrap on a grid fine enough for 27 ns of delay, then sample
    grid = np.concatenate([np.geomspace(1e4, 1e7, 400, endpoint=False), np.arange(1e7, freq.max() * 1.01, 1e6)])
    phase = np.unwrap(np.angle(h(grid)))
    return np.interp(freq, grid, phase)


def delays(freq, h):
    # phase delay -phi/w and group delay -dphi/dw
    phase = unwrapped_phase(freq, h)
    step = 1e-4 * freq
    slope = (unwrapped_phase(freq + step, h) - unwrapped_phase(freq - step, h)) / (2 * step)
    return -phase / (2 * np.pi * freq), -slope / (2 * np.pi)


def nnls(matrix, vector, iterations=500):
    # Lawson-Hanson non-negative least squares
    cols = matrix.shape[1]
    passive = np.zeros(cols, dtype=bool)
    solution = np.zeros(cols)
    gradient = matrix.T @ (vector - matrix @ solution)
    for _ in range(iterations):
        if passive.all() or np.max(gradient[~passive], initial=0) <= 1e-12 * np.abs(gradient).max():
            break
        candidate = np.where(~passive, gradient, -np.inf)
        passive[np.argmax(candidate)] = True
        while True:
            trial = np.zeros(cols)
            trial[passive] = np.linalg.lstsq(matrix[:, passive], vector, rcond=None)[0]
            if np.all(trial[passive] > 0):
                solution = trial
                break
            mask = passive & (trial <= 0)
            alpha = np.min(solution[mask] / (solution[mask] - trial[mask]))
            solution = solution + alpha * (trial - solution)
            passive &= solution > 1e-15
        gradient = matrix.T @ (vector - matrix @ solution)
    return solution


def arm_impedance(freq, cells):
    # bridging arm Za: parallel R-L cells in series
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    total = np.zeros_like(omega, dtype=complex)
    for resistance, inductance in cells:
        total = total + resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
    return total


def section_abcd(freq, cells):
    # A constant-resistance section has image impedance Z0 and passes Z0 / (Z0 + Za).
    theta = np.log(1 + arm_impedance(freq, cells) / Z0)
    return np.array([[np.cosh(theta), Z0 * np.sinh(theta)],
                     [np.sinh(theta) / Z0, np.cosh(theta)]])


def model(freq, cells, line_delay):
    # half the sections, the DC resistance, the lossless delay, the other half
    freq = np.asarray(freq, dtype=float)
    one = np.ones_like(freq, dtype=complex)
    zero = np.zeros_like(freq, dtype=complex)
    half = np.linalg.matrix_power(np.moveaxis(section_abcd(freq, cells), -1, 0), SECTIONS // 2)
    half = np.moveaxis(half, 0, -1)
    resistor = np.array([[one, RDC * one], [zero, one]])
    beta = 2 * np.pi * freq * line_delay
    delay = np.array([[np.cos(beta) * one, 1j * Z0 * np.sin(beta)], [1j * np.sin(beta) / Z0, np.cos(beta) * one]])
    return cascade(half, resistor, delay, half)


def fit_sections(skin, tan_delta):
    # Fit Za so that SECTIONS sections carry the line's loss and dispersion beyond a lossless delay.
    freq = np.geomspace(*FIT_RANGE_HZ, 400)
    omega = 2 * np.pi * freq
    line = lambda f: transfer(reference(f, skin, tan_delta))
    h = line(freq)
    phase = unwrapped_phase(freq, line)
    excess = -np.log(np.abs(h)) - 1j * (phase + omega * DELAY_S) - np.log(1 + RDC / (2 * Z0))
    target = Z0 * (np.exp(excess / SECTIONS) - 1)

    decades = math.log10(CORNER_RANGE_HZ[1] / CORNER_RANGE_HZ[0])
    corners = np.geomspace(*CORNER_RANGE_HZ, int(round(decades * CORNERS_PER_DECADE)) + 1)
    basis = np.array([(1j * freq / corner) / (1 + 1j * freq / corner) for corner in corners]).T

    # Weight by 1/(Z0 + Za) so that residuals read as nepers and radians of one section.
    weight = 1 / (Z0 + target)
    matrix = np.vstack([(basis * weight[:, None]).real, PHASE_WEIGHT * (basis * weight[:, None]).imag])
    vector = np.concatenate([(target * weight).real, PHASE_WEIGHT * (target * weight).imag])
    values = nnls(matrix, vector)
    return [(r, r / (2 * np.pi * corner)) for r, corner in zip(values, corners) if r > 1e-6]


def write_deck(path, cells, line_delay, skin, tan_delta):
    lines = [
        "* Bench cable, 6 m AWG34 twinax",
        "* Generated by benches/cable_fit.py; edit and rerun that script rather than this file.",
        f"* Fitted to a {Z0:g} ohm line of {DELAY_S * 1e9:.2f} ns, R0 {RDC:.2f} ohm, "
        f"Rs {skin * 1e3:.4f} mohm/sqrt(Hz), tan_d {tan_delta:.5f}.",
        f"* The lossless part of the delay is cut by {LATENCY_CUT_S * 1e9:g} ns, which changes latency only.",
        "",
        "* constant-resistance bridged-T",
        ".subckt cable_section in out",
        f"R1 in mid {Z0:g}",
        f"R2 mid out {Z0:g}",
    ]

    # bridging arm Za
    nodes = ["in"] + [f"a{index}" for index in range(1, len(cells))] + ["out"]
    for index, (resistance, inductance) in enumerate(cells):
        lines.append(f"Ra{index + 1} {nodes[index]} {nodes[index + 1]} {resistance:.6g}")
        lines.append(f"La{index + 1} {nodes[index]} {nodes[index + 1]} {inductance:.6g}")

    # shunt arm Zb = Z0^2 / Za
    for index, (resistance, inductance) in enumerate(cells):
        lines.append(f"Rb{index + 1} mid b{index + 1} {Z0 * Z0 / resistance:.6g}")
        lines.append(f"Cb{index + 1} b{index + 1} 0 {inductance / (Z0 * Z0):.6g}")
    lines += [".ends", ""]

    # Keep the DC resistance out of the sections, whose dual shunt would leak the common mode.
    half = SECTIONS // 2
    chain = ["in"] + [f"s{index}" for index in range(1, half + 1)]
    lines += ["* one side against node 0", ".subckt cable_side in out"]
    for index in range(half):
        lines.append(f"X{index + 1} {chain[index]} {chain[index + 1]} cable_section")
    lines.append(f"Rdc {chain[half]} t1 {RDC:.4g}")

    # Keep T1 from setting breakpoints, with rel=2, which its slope test can never meet. On the
    # 1e-20 s steps that ngspice takes near a source corner, that test reads Newton residue as an
    # edge and sets a breakpoint one delay later, which repeats every delay and grows until the
    # transient stops. The waves reaching T1 have passed three sections and have no corners to keep.
    lines.append("* rel=2: no breakpoints from the line, whose input has no corners")
    lines.append(f"T1 t1 0 t2 0 z0={Z0:g} td={line_delay * 1e9:.6g}n rel=2")
    chain = ["t2"] + [f"r{index}" for index in range(1, half)] + ["out"]
    for index in range(half):
        lines.append(f"X{half + index + 1} {chain[index]} {chain[index + 1]} cable_section")
    lines += [".ends", "", ".subckt cable inp inn outp outn", "xp inp outp cable_side", "xn inn outn cable_side", ".ends"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default="benches/cable.sp", help="cable subcircuit to write")
    parser.add_argument("--check", action="store_true", help="print the comparison and write nothing")
    args = parser.parse_args()

    # reference line
    print("cable_fit: solving the reference line")
    skin, tan_delta = solve_reference()
    line = lambda f: transfer(reference(f, skin, tan_delta))
    freq = np.array(TABLE_HZ)
    abcd, impedance = line_abcd(np.array([100e6]), skin, tan_delta)
    print(f"cable_fit: Rs {skin * 1e3:.4f} mohm/sqrt(Hz), tan_d {tan_delta:.5f}, R0 {RDC:.2f} ohm, "
          f"delay {DELAY_S * 1e9:.3f} ns")
    print(f"cable_fit: reference |Zc(100 MHz)| {abs(impedance[0]):.2f} ohm, "
          f"|Zin(100 MHz)| {abs(input_impedance(abcd)[0]):.2f} ohm")

    # realisation
    print(f"cable_fit: fitting {SECTIONS} constant-resistance sections a side")
    cells = fit_sections(skin, tan_delta)
    line_delay = DELAY_S - LATENCY_CUT_S
    fitted = lambda f: transfer(model(f, cells, line_delay))
    zin = abs(input_impedance(model(np.array([100e6]), cells, line_delay))[0])

    # five-point table, reference delays less the latency cut
    ref_loss, fit_loss = loss_db(line(freq)), loss_db(fitted(freq))
    ref_phase, ref_group = delays(freq, line)
    fit_phase, fit_group = delays(freq, fitted)
    cut = LATENCY_CUT_S * 1e9
    print("cable_fit:  f_MHz  loss_dB ref/fit   phase_delay_ns ref/fit   group_delay_ns ref/fit")
    for index, f in enumerate(freq):
        print(f"cable_fit: {f / 1e6:6.0f}  {ref_loss[index]:7.3f} {fit_loss[index]:7.3f}"
              f"   {ref_phase[index] * 1e9 - cut:7.4f} {fit_phase[index] * 1e9:7.4f}"
              f"   {ref_group[index] * 1e9 - cut:7.4f} {fit_group[index] * 1e9:7.4f}")
    spread_ref = (ref_phase[1] - ref_phase[3]) * 1e9
    spread_fit = (fit_phase[1] - fit_phase[3]) * 1e9
    print(f"cable_fit: phase delay 100 minus 640 MHz: reference {spread_ref:.4f} ns, fit {spread_fit:.4f} ns")
    print(f"cable_fit: |Zin(100 MHz)| of the fit {zin:.2f} ohm")

    dense = np.geomspace(10e6, 2e9, 2000)
    worst = np.max(np.abs(loss_db(fitted(dense)) - loss_db(line(dense))))
    print(f"cable_fit: worst loss error from 10 MHz to 2 GHz {worst:.3f} dB, {len(cells)} R-L cells a section")

    if not args.check:
        write_deck(args.deck, cells, line_delay, skin, tan_delta)
        print(f"cable_fit: wrote {args.deck}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
