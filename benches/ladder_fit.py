#!/usr/bin/env python3
"""Bench cable as a full-length RLGC ladder."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import prbs  # noqa: E402
from cable_fit import (  # noqa: E402
    DELAY_S, LATENCY_CUT_S, LENGTH_M, RDC, TABLE_HZ, Z0, fit_sections, input_impedance, line_abcd, loss_db, model,
    reference, solve_reference, transfer, unwrapped_phase)

# ladder
BAND_HZ = 1.3e9
CUTOFF_MARGIN = 3.0
COUPLING = 0.1
SKIN_CELLS = 5
DIELECTRIC_BRANCHES = 1
SKIN_RANGE_HZ = (1e6, 5e9)
CORNER_RANGE_HZ = (0.1e6, 5e9)
CORNER_WEIGHT = 100.0

# cascade fit
FIT_RANGE_HZ = (2e6, 2.5e9)
FIT_POINTS = 90
OUT_OF_BAND_WEIGHT = 0.3
DELAY_WEIGHT = 3.0
IMPEDANCE_HZ = (3e6, 10e6, 30e6, 100e6, 300e6, 1e9)
IMPEDANCE_WEIGHT = 0.3
TABLE_WEIGHT = 2.0
SPREAD_WEIGHT = 20.0

# wave check
WAVE_SAMPLES_PER_UI = 64
WAVE_TOP_HZ = 6e9
EQUALIZER_TOP_HZ = 1e9
EQUALIZER_POLE_HZ = 1.2e9

# lengths cut from the full-length ladder
CUT_LENGTHS_M = (1, 3, 8)
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# whole line, one side
INDUCTANCE = Z0 * DELAY_S
CAPACITANCE = DELAY_S / Z0


class Ladder:
    """Whole-line element values of one side, split into identical sections."""

    def __init__(self, vector, sections, scale=1.0):
        # scale multiplies every whole-line value, so that a ladder cut from a longer
        # one keeps its section
        self.vector = np.asarray(vector, dtype=float)
        self.sections = sections
        self.scale = scale
        self.resistance = RDC * scale
        self.inductance = INDUCTANCE * np.exp(self.vector[0]) * scale
        self.cells = [self._corner_pair(1 + 2 * index) for index in range(SKIN_CELLS)]
        start = 1 + 2 * SKIN_CELLS
        self.capacitance = CAPACITANCE * np.exp(self.vector[start]) * scale
        self.branches = [self._corner_pair(start + 1 + 2 * index) for index in range(DIELECTRIC_BRANCHES)]

    def _corner_pair(self, index):
        # (value at high frequency, corner frequency)
        return np.exp(self.vector[index]) * self.scale, np.exp(self.vector[index + 1])

    def cut(self, sections):
        # the same section, repeated SECTIONS times
        return Ladder(self.vector, sections, self.scale * sections / self.sections)

    def series(self, freq):
        # R0 + jwL + parallel R-L cells
        total = self.resistance + 2j * np.pi * freq * self.inductance
        for resistance, corner in self.cells:
            total = total + resistance * (1j * freq / corner) / (1 + 1j * freq / corner)
        return total

    def shunt(self, freq):
        # jwC + series R-C branches
        total = 2j * np.pi * freq * self.capacitance
        for conductance, corner in self.branches:
            total = total + conductance * (1j * freq / corner) / (1 + 1j * freq / corner)
        return total

    def abcd(self, freq):
        # Coupling k between neighbouring coils equals a ladder whose coils carry L0 + 2M and whose
        # shunt arms carry -M, except the end coils (L0 + M) and the last shunt arm (no -M).
        freq = np.asarray(freq, dtype=float)
        omega = 2 * np.pi * freq
        rest = (self.series(freq) - 1j * omega * self.inductance) / self.sections
        shunt = self.shunt(freq) / self.sections
        coil, mutual = self.coil_inductance(), self.mutual_inductance()
        inner_shunt = 1 / (1 / shunt - 1j * omega * mutual)
        inner_series = rest + 1j * omega * (coil + 2 * mutual)
        end_series = rest + 1j * omega * (coil + mutual)
        first = section_abcd(end_series, inner_shunt)
        middle = np.linalg.matrix_power(section_abcd(inner_series, inner_shunt), self.sections - 2)
        last = section_abcd(end_series, shunt)
        return np.moveaxis(first @ middle @ last, 0, -1)

    def section_inductance(self):
        # series inductance of one section at low frequency, L0 + 2M
        return self.inductance / self.sections

    def coil_inductance(self):
        return self.section_inductance() / (1 + 2 * COUPLING)

    def mutual_inductance(self):
        return COUPLING * self.coil_inductance()

    def section_capacitance(self):
        return self.capacitance / self.sections

    def cutoff(self):
        # lumped LC section of the same L and C
        return 1 / (math.pi * math.sqrt(self.section_inductance() * self.section_capacitance()))

    def chain_cutoff(self):
        # the coupled chain's own, where a section's phase reaches pi
        effective = self.section_inductance() - 4 * self.mutual_inductance()
        return 1 / (math.pi * math.sqrt(effective * self.section_capacitance()))

    def unknowns_per_section(self):
        # series nodes and inductor currents, the output node, one node per R-C branch
        return 2 * (SKIN_CELLS + 1) + 1 + DIELECTRIC_BRANCHES


def section_abcd(series, shunt):
    # series arm, then shunt arm, stacked along the first axis
    section = np.array([[1 + series * shunt, series], [shunt, np.ones_like(series)]])
    return np.moveaxis(section, -1, 0)


def phase_delay(freq, h):
    return -unwrapped_phase(freq, h) / (2 * np.pi * freq)


def levenberg_marquardt(residual, vector, iterations=200):
    # Rejected trials may overflow, and their non-finite errors are discarded.
    with np.errstate(all="ignore"):
        return _levenberg_marquardt(residual, vector, iterations)


def _levenberg_marquardt(residual, vector, iterations):
    damping = 1e-3
    vector = np.array(vector, dtype=float)
    error = residual(vector)
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(vector)))
        for column in range(len(vector)):
            step = vector.copy()
            step[column] += 1e-7
            jacobian[:, column] = (residual(step) - error) / 1e-7
        gradient = jacobian.T @ error
        normal = jacobian.T @ jacobian
        improved = False
        while damping < 1e12:
            trial = vector - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-15), gradient)
            trial_error = residual(trial)
            if np.all(np.isfinite(trial_error)) and trial_error @ trial_error < error @ error:
                gain = error @ error - trial_error @ trial_error
                vector, error = trial, trial_error
                damping = max(damping / 5, 1e-12)
                improved = True
                break
            damping *= 5
        if not improved or gain < 1e-12 * (error @ error):
            break
    return vector


def line_elements(freq, skin, tan_delta):
    omega = 2 * np.pi * freq
    series = RDC + skin * np.sqrt(freq) * (1 + 1j) + 1j * omega * INDUCTANCE
    shunt = omega * CAPACITANCE * (tan_delta + 1j)
    return series, shunt


def starting_vector(cells_range, branches_range, skin, tan_delta):
    vector = [0.0]
    for corner in np.geomspace(*cells_range, SKIN_CELLS):
        vector += [math.log(2 * skin * math.sqrt(corner)), math.log(corner)]
    vector.append(0.0)
    for corner in np.geomspace(*branches_range, DIELECTRIC_BRANCHES):
        vector += [math.log(2 * np.pi * corner * CAPACITANCE * tan_delta), math.log(corner)]
    return np.array(vector)


def corner_penalty(ladder):
    # Hold every corner inside the fitted range, or a branch drifts into a plain capacitor.
    low, high = np.log(CORNER_RANGE_HZ)
    corners = np.log([corner for _, corner in ladder.cells + ladder.branches])
    return CORNER_WEIGHT * (np.maximum(corners - high, 0) + np.maximum(low - corners, 0))


def fit_elements(sections, skin, tan_delta):
    # Fit the cells to Rs sqrt(f) (1+j) and the branches to w C tan_d, with each error
    # scaled to the nepers and radians it adds over the whole line.
    freq = np.geomspace(*SKIN_RANGE_HZ, 300)
    omega = 2 * np.pi * freq
    series, shunt = line_elements(freq, skin, tan_delta)
    propagation = np.sqrt(series * shunt) / 2

    def scaled(error):
        return np.concatenate([20 / math.log(10) * error.real, DELAY_WEIGHT * 1e9 * error.imag / omega])

    def residual(vector):
        ladder = Ladder(vector, sections)
        return np.concatenate([
            scaled(propagation * (ladder.series(freq) - series) / series),
            scaled(propagation * (ladder.shunt(freq) - shunt) / shunt),
            corner_penalty(ladder),
        ])

    best = None
    for cells_range in ((1e6, 3e9), (2e6, 2e9), (1e6, 5e9)):
        vector = levenberg_marquardt(residual, starting_vector(cells_range, (3e8, 3e9), skin, tan_delta))
        error = residual(vector)
        if best is None or error @ error < best[0]:
            best = (error @ error, vector)
    return best[1]


def fit_cascade(vector, sections, skin, tan_delta):
    # Fit the whole ladder, coupling and lumping included, to the line between 50 ohm ends.
    line = lambda f: transfer(reference(f, skin, tan_delta))
    freq = np.geomspace(*FIT_RANGE_HZ, FIT_POINTS)
    weight = np.where(freq <= BAND_HZ, 1.0, OUT_OF_BAND_WEIGHT)
    table = np.array(TABLE_HZ)
    impedance_freq = np.array(IMPEDANCE_HZ)
    target_loss = loss_db(line(freq))
    target_delay = phase_delay(freq, line)
    target_table = loss_db(line(table))
    target_spread = spread(line)
    target_impedance = np.abs(input_impedance(reference(impedance_freq, skin, tan_delta)))

    # Hold the dielectric branches at their own fit, so that they keep carrying w C tan_d.
    free = np.arange(2 + 2 * SKIN_CELLS)
    held = vector.copy()

    def residual(part):
        vector = held.copy()
        vector[free] = part
        ladder = Ladder(vector, sections)
        fitted = lambda f: transfer(ladder.abcd(f))
        return np.concatenate([
            weight * (loss_db(fitted(freq)) - target_loss),
            weight * DELAY_WEIGHT * 1e9 * (phase_delay(freq, fitted) - target_delay),
            TABLE_WEIGHT * (loss_db(fitted(table)) - target_table),
            [SPREAD_WEIGHT * 1e9 * (spread(fitted) - target_spread)],
            IMPEDANCE_WEIGHT * (np.abs(input_impedance(ladder.abcd(impedance_freq))) - target_impedance),
            corner_penalty(ladder),
        ])

    held[free] = levenberg_marquardt(residual, vector[free], iterations=80)
    return held


def spread(h):
    # phase delay at 100 MHz less that at 640 MHz
    delay = phase_delay(np.array([100e6, 640e6]), h)
    return delay[0] - delay[1]


def wave_error(h, latency, line):
    # Pass one PRBS7 period through the cable and an ideal equalizer (the line's inverse loss up
    # to 1 GHz, then two poles at 1.2 GHz), and compare with the line, aligned to the sample.
    step = prbs.UI_PS * 1e-12 / WAVE_SAMPLES_PER_UI
    levels = np.repeat(2 * np.array(prbs.prbs7(127)) - 1.0, WAVE_SAMPLES_PER_UI)
    edge = np.zeros(len(levels))
    edge[:round(prbs.EDGE_PS * 1e-12 / step)] = 1
    spectrum = np.fft.rfft(levels) * np.fft.rfft(edge / edge.sum())
    freq = np.fft.rfftfreq(len(levels), step)
    freq[0] = 1e3
    band = freq < WAVE_TOP_HZ
    equalizer = 1 / np.abs(line(np.minimum(freq[band], EQUALIZER_TOP_HZ))) / (1 + 1j * freq[band] / EQUALIZER_POLE_HZ) ** 2

    def wave(transfer_function, shift):
        response = np.zeros(len(freq), dtype=complex)
        response[band] = transfer_function(freq[band]) * equalizer * np.exp(2j * np.pi * freq[band] * shift)
        return np.fft.irfft(spectrum * response, len(levels))

    target = wave(line, DELAY_S)
    fitted = wave(h, latency)
    error = min((np.roll(fitted, shift) - target for shift in range(-WAVE_SAMPLES_PER_UI, WAVE_SAMPLES_PER_UI + 1)),
                key=lambda difference: difference @ difference)
    return np.sqrt(np.mean(error ** 2)) / np.ptp(target)


def write_deck(path, ladder, skin, tan_delta):
    count = ladder.sections
    lines = [
        "* Bench cable, 6 m AWG34 twinax as a full-length RLGC ladder",
        "* Generated by benches/ladder_fit.py; edit and rerun that script rather than this file.",
        f"* Fitted to a {Z0:g} ohm line of {DELAY_S * 1e9:.2f} ns, R0 {RDC:.2f} ohm, "
        f"Rs {skin * 1e3:.4f} mohm/sqrt(Hz), tan_d {tan_delta:.5f}.",
        f"* {count} sections a side, each a coil and {SKIN_CELLS} skin-effect R-L cells in series, then C and "
        f"{DIELECTRIC_BRANCHES} dielectric R-C branch.",
        f"* Cut-off {ladder.cutoff() / 1e9:.2f} GHz as a lumped LC section, "
        f"{ladder.chain_cutoff() / 1e9:.2f} GHz as the coupled chain.",
        "",
        "* one section after its coil: R0 and skin cells, then C and dielectric branches",
        ".subckt cable_ladder_section in out",
        f"Rdc in s1 {RDC / count:.6g}",
    ]
    nodes = [f"s{index}" for index in range(1, SKIN_CELLS + 1)] + ["out"]
    for index, (resistance, corner) in enumerate(ladder.cells):
        lines.append(f"Rk{index + 1} {nodes[index]} {nodes[index + 1]} {resistance / count:.6g}")
        lines.append(f"Lk{index + 1} {nodes[index]} {nodes[index + 1]} "
                     f"{resistance / (2 * math.pi * corner) / count:.6g}")

    # Keep every shunt path through a capacitor, so the 0.9 V input common mode sees no DC load.
    lines.append(f"C0 out 0 {ladder.section_capacitance():.6g}")
    for index, (conductance, corner) in enumerate(ladder.branches):
        lines.append(f"Rg{index + 1} out g{index + 1} {count / conductance:.6g}")
        lines.append(f"Cg{index + 1} g{index + 1} 0 {conductance / (2 * math.pi * corner) / count:.6g}")
    lines += [".ends", ""]

    # Couple each coil to the next with k = 0.1, which makes the phase of the chain linear to
    # fourth order in frequency. With plain sections the lumping alone puts the phase delay at
    # 1 GHz 0.32 ns late, because a lumped section's phase grows as 2 asin(f / fc).
    lines.append("* one side against node 0: coils, sections and the coupling of neighbouring coils")
    lines += cable_lines("cable_ladder", ladder)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def cable_lines(name, ladder):
    # one side of SECTIONS coils and sections, then both sides as NAME
    count = ladder.sections
    lines = [f".subckt {name}_side in out"]
    chain = ["in"] + [f"n{index}" for index in range(1, count)] + ["out"]
    for index in range(count):
        lines.append(f"L{index + 1} {chain[index]} b{index + 1} {ladder.coil_inductance():.6g}")
        lines.append(f"X{index + 1} b{index + 1} {chain[index + 1]} cable_ladder_section")
    for index in range(1, count):
        lines.append(f"K{index} L{index} L{index + 1} {COUPLING:g}")
    return lines + [".ends", "", f".subckt {name} inp inn outp outn",
                    f"xp inp outp {name}_side", f"xn inn outn {name}_side", ".ends"]


def cut_sections(ladder, length):
    return round(ladder.sections * length / LENGTH_M)


def cut_line(freq, skin, tan_delta, length):
    # the reference line at LENGTH, as its ABCD matrix
    series, shunt = line_elements(np.asarray(freq, dtype=float), skin, tan_delta)
    gamma = np.sqrt(series * shunt) * length / LENGTH_M
    impedance = np.sqrt(series / shunt)
    return np.array([[np.cosh(gamma), impedance * np.sinh(gamma)], [np.sinh(gamma) / impedance, np.cosh(gamma)]])


def cut_figures(ladder):
    # loss between 50 ohm ends and phase delay
    h = lambda f: transfer(ladder.abcd(f))
    freq = np.array([640e6, 1e9])
    return {"loss_db": loss_db(h(freq)), "delay_ns": phase_delay(np.array([640e6]), h)[0] * 1e9}


def write_lengths(path, deck, ladder, lengths):
    section_m = LENGTH_M / ladder.sections
    lines = [
        "* Bench cable cut to other lengths, RLGC ladders of the full-length ladder's own section",
        "* Generated by benches/ladder_fit.py; edit and rerun that script rather than this file.",
        f"* Each section is cable_ladder_section of {deck}, {section_m * 1e3:.3f} mm of line, and a length L",
        f"* takes round({ladder.sections} L / {LENGTH_M:g}) sections a side. Loss between 50 ohm ends, "
        "phase delay at 640 MHz:",
        "*   length  sections  loss_640mhz_db  loss_1ghz_db  delay_ns",
    ]
    for length in (*lengths, LENGTH_M):
        cut = ladder.cut(cut_sections(ladder, length))
        figures = cut_figures(cut)
        lines.append(f"*   {length:4g} m  {cut.sections:8d}  {figures['loss_db'][0]:14.2f}  {figures['loss_db'][1]:12.2f}"
                     f"  {figures['delay_ns']:8.3f}")
    lines += [f"* The {LENGTH_M:g} m line is cable_ladder itself.", f".include {deck}"]
    for length in lengths:
        cut = ladder.cut(cut_sections(ladder, length))
        lines += ["", f"* {length:g} m, {cut.sections} sections a side"]
        lines += cable_lines(f"cable_ladder_{length:g}m", cut)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def included_path(deck):
    # Name the full-length ladder as the benches include files, from the project's root.
    path = os.path.abspath(deck)
    return os.path.relpath(path, ROOT) if os.path.commonpath([path, ROOT]) == ROOT else path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default="benches/cable_ladder.sp", help="ladder subcircuit to write")
    parser.add_argument("--lengths-deck", help="cut ladders to write (default cable_ladder_lengths.sp beside --deck)")
    parser.add_argument("--check", action="store_true", help="print the comparison and write nothing")
    args = parser.parse_args()
    lengths_deck = args.lengths_deck or os.path.join(os.path.dirname(args.deck), "cable_ladder_lengths.sp")

    # reference line
    print("ladder_fit: solving the reference line")
    skin, tan_delta = solve_reference()
    line = lambda f: transfer(reference(f, skin, tan_delta))
    print(f"ladder_fit: {LENGTH_M:g} m, Rs {skin * 1e3:.4f} mohm/sqrt(Hz), tan_d {tan_delta:.5f}, "
          f"R0 {RDC:.2f} ohm, delay {DELAY_S * 1e9:.3f} ns")

    # Start from the section count of a lossless line and add sections until the fitted
    # ladder's cut-off clears the margin.
    wanted = CUTOFF_MARGIN * BAND_HZ
    sections = math.ceil(wanted * math.pi * DELAY_S)
    while True:
        print(f"ladder_fit: fitting {sections} sections a side, cut-off wanted above {wanted / 1e9:.2f} GHz")
        vector = fit_elements(sections, skin, tan_delta)
        vector = fit_cascade(vector, sections, skin, tan_delta)
        ladder = Ladder(vector, sections)
        if ladder.cutoff() >= wanted:
            break
        print(f"ladder_fit: cut-off {ladder.cutoff() / 1e9:.3f} GHz is short, adding sections")
        sections += 2

    # section figures
    unknowns = ladder.unknowns_per_section()
    print(f"ladder_fit: section L0 + 2M {ladder.section_inductance() * 1e9:.4f} nH "
          f"(coil {ladder.coil_inductance() * 1e9:.4f} nH, k {COUPLING:g}), "
          f"C {ladder.section_capacitance() * 1e12:.4f} pF")
    print(f"ladder_fit: cut-off 1/(pi sqrt(LC)) {ladder.cutoff() / 1e9:.3f} GHz, "
          f"of the coupled chain {ladder.chain_cutoff() / 1e9:.3f} GHz")
    print(f"ladder_fit: {SKIN_CELLS} R-L cells and {DIELECTRIC_BRANCHES} R-C branch a section, "
          f"{unknowns} unknowns a section, {2 * sections * unknowns} for both sides")
    for resistance, corner in ladder.cells:
        print(f"ladder_fit:   skin cell {resistance:9.3f} ohm, corner {corner / 1e6:9.3f} MHz (whole line)")
    for conductance, corner in ladder.branches:
        print(f"ladder_fit:   dielectric branch {1 / conductance:9.3f} ohm, corner {corner / 1e6:9.3f} MHz (whole line)")

    # five-point table
    fitted = lambda f: transfer(ladder.abcd(f))
    freq = np.array(TABLE_HZ)
    ref_loss, fit_loss = loss_db(line(freq)), loss_db(fitted(freq))
    ref_delay, fit_delay = phase_delay(freq, line), phase_delay(freq, fitted)
    print("ladder_fit:  f_MHz  loss_dB ref/ladder   phase_delay_ns ref/ladder")
    for index, f in enumerate(freq):
        print(f"ladder_fit: {f / 1e6:6.0f}  {ref_loss[index]:7.3f} {fit_loss[index]:7.3f}"
              f"     {ref_delay[index] * 1e9:7.4f} {fit_delay[index] * 1e9:7.4f}")
    print(f"ladder_fit: phase delay 100 minus 640 MHz: reference {spread(line) * 1e9:.4f} ns, "
          f"ladder {spread(fitted) * 1e9:.4f} ns")
    zin_ref = abs(input_impedance(line_abcd(np.array([100e6]), skin, tan_delta)[0])[0])
    zin_fit = abs(input_impedance(ladder.abcd(np.array([100e6])))[0])
    print(f"ladder_fit: |Zin(100 MHz)| reference {zin_ref:.2f} ohm, ladder {zin_fit:.2f} ohm")

    # band errors
    for top in (BAND_HZ, 2e9):
        dense = np.geomspace(10e6, top, 400)
        worst_loss = np.max(np.abs(loss_db(fitted(dense)) - loss_db(line(dense))))
        worst_delay = np.max(np.abs(phase_delay(dense, fitted) - phase_delay(dense, line)))
        print(f"ladder_fit: worst error from 10 MHz to {top / 1e9:g} GHz: loss {worst_loss:.3f} dB, "
              f"phase delay {worst_delay * 1e12:.0f} ps")

    # compare both cables with the line on an equalized wave
    cells = fit_sections(skin, tan_delta)
    bridged = lambda f: transfer(model(f, cells, DELAY_S - LATENCY_CUT_S))
    print(f"ladder_fit: equalized PRBS7 wave against the line, RMS error over its swing: "
          f"ladder {100 * wave_error(fitted, DELAY_S, line):.2f} %, "
          f"bridged-T {100 * wave_error(bridged, DELAY_S - LATENCY_CUT_S, line):.2f} %")
    print(f"ladder_fit: loss at 2 GHz: reference {loss_db(line(np.array([2e9])))[0]:.2f} dB, "
          f"ladder {loss_db(fitted(np.array([2e9])))[0]:.2f} dB")

    # the same section cut to other lengths
    print("ladder_fit:  length  sections  loss_dB at 640 MHz and 1 GHz line/ladder   phase_delay_ns at 640 MHz line/ladder")
    for length in (*CUT_LENGTHS_M, LENGTH_M):
        cut = ladder.cut(cut_sections(ladder, length))
        figures = cut_figures(cut)
        cut_reference = lambda f: transfer(cut_line(f, skin, tan_delta, length))
        reference_loss = loss_db(cut_reference(np.array([640e6, 1e9])))
        reference_delay = phase_delay(np.array([640e6]), cut_reference)[0] * 1e9
        print(f"ladder_fit: {length:5g} m  {cut.sections:8d}  {reference_loss[0]:7.3f} {figures['loss_db'][0]:7.3f}"
              f"  {reference_loss[1]:7.3f} {figures['loss_db'][1]:7.3f}"
              f"          {reference_delay:7.3f} {figures['delay_ns']:7.3f}")

    if not args.check:
        write_deck(args.deck, ladder, skin, tan_delta)
        print(f"ladder_fit: wrote {args.deck}")
        write_lengths(lengths_deck, included_path(args.deck), ladder, CUT_LENGTHS_M)
        print(f"ladder_fit: wrote {lengths_deck}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
