"""PRBS7 bits and PWL sources for the bench transmitter."""

import numpy as np

UI = 62.5e-12
SEED = 0x7F
PERIOD = 127


def prbs7(count, seed=SEED):
    """PRBS7 (x^7 + x^6 + 1) from a Fibonacci register, as an array of 0 and 1.

    Bit k is the register's bit 6 before the k-th shift, so the all-ones seed gives seven ones first."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a nonzero 7-bit value")
    if count < 0:
        raise ValueError("bit count must not be negative")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bits[index] = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def _check_edge(edge, ui):
    if not 0 < edge <= ui:
        raise ValueError("edge must be positive and at most one UI")


def nrz_pwl(bits, amplitude, edge=20e-12, ui=UI, start=0.0):
    """(time, voltage) points of an NRZ waveform, +amplitude for a one and -amplitude for a zero.

    Bit k spans start + k*ui to start + (k+1)*ui between the 50 % points of its edges, which are
    linear over `edge` (0-100 %). The waveform sits at the first bit's level from time 0."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise ValueError("need at least one bit")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    _check_edge(edge, ui)
    if start < edge / 2:
        raise ValueError("start must leave room for half an edge")
    levels = np.where(bits == 1, amplitude, -amplitude).astype(float)
    points = [(0.0, levels[0])]
    for index in range(1, len(bits)):
        if levels[index] != levels[index - 1]:
            boundary = start + index * ui
            points.append((boundary - edge / 2, levels[index - 1]))
            points.append((boundary + edge / 2, levels[index]))
    points.append((start + len(bits) * ui, levels[-1]))
    return points


def pulse_pwl(amplitude, edge=20e-12, ui=UI, start=100e-12):
    """One pulse 0 -> +amplitude -> 0, one UI between the 50 % points, the first of them at `start`."""
    _check_edge(edge, ui)
    if start < edge / 2:
        raise ValueError("start must leave room for half an edge")
    return [(0.0, 0.0), (start - edge / 2, 0.0), (start + edge / 2, amplitude),
            (start + ui - edge / 2, amplitude), (start + ui + edge / 2, 0.0)]


def pwl_text(name, node, points, offset="0", scale=1.0, per_line=4):
    """One PWL voltage source to ground as SPICE text, with '+' continuation lines.

    `offset` is a number or a brace expression added to every point (a common mode)."""
    if len(points) < 2:
        raise ValueError("a PWL source needs at least two points")
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must increase")
    pairs = []
    for time, value in points:
        level = f"{{{offset}+{value * scale:.9g}}}" if offset not in ("0", 0) else f"{value * scale:.9g}"
        pairs.append(f"{time:.6e} {level}")
    lines = [f"V{name} {node} 0 PWL("]
    for index in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[index:index + per_line]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def differential_pwl_text(name, node_p, node_n, points, offset="0"):
    """Two PWL sources carrying +v/2 and -v/2 around `offset`, for differential points v."""
    return (pwl_text(f"{name}p", node_p, points, offset, 0.5)
            + pwl_text(f"{name}n", node_n, points, offset, -0.5))
