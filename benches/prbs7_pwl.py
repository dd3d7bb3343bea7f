import math
import os

PRBS7_PERIOD = 127
EDGE_POINTS = 8


def _sampled_20_80():
    """Fraction of the edge width between 20 % and 80 % once the raised cosine is sampled."""
    levels = [(1 - math.cos(math.pi * k / EDGE_POINTS)) / 2 for k in range(EDGE_POINTS + 1)]

    def crossing(threshold):
        for k in range(EDGE_POINTS):
            if levels[k] <= threshold <= levels[k + 1]:
                return (k + (threshold - levels[k]) / (levels[k + 1] - levels[k])) / EDGE_POINTS
        raise ValueError(threshold)

    return crossing(0.8) - crossing(0.2)


# 0.4175 of the width for eight segments, against 0.4097 for the smooth curve
EDGE_20_80 = _sampled_20_80()


def prbs7(nbits):
    """PRBS7 bits, x^7 + x^6 + 1, seed all ones; the first seven bits are ones."""
    state = 0x7F
    bits = []
    for _ in range(nbits):
        bits.append((state >> 6) & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def _edge(start_time, width, low, high):
    points = []
    for k in range(EDGE_POINTS + 1):
        fraction = k / EDGE_POINTS
        level = low + (high - low) * (1 - math.cos(math.pi * fraction)) / 2
        points.append((start_time + fraction * width, level))
    return points


def bits_pwl_points(bits, ui, start, vppd, rise_20_80):
    """(time, differential volts) points: zero until the first edge, one raised-cosine edge a transition.

    Each edge is centred on its bit boundary, the first one on start, so start must
    be more than half an edge width."""
    width = rise_20_80 / EDGE_20_80
    if start <= width / 2 or width > ui:
        raise ValueError(f"start {start} or ui {ui} too short for a {width} s edge")
    high = vppd / 2
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        target = high if bit else -high
        if target != level:
            boundary = start + index * ui
            points += _edge(boundary - width / 2, width, level, target)
            level = target
    points.append((start + len(bits) * ui, level))
    return points


def pulse_pwl_points(ui, start, amplitude, rise_20_80):
    """One bit of height amplitude from zero, its edges centred on start and start + ui."""
    width = rise_20_80 / EDGE_20_80
    if start <= width / 2 or width > ui:
        raise ValueError(f"start {start} or ui {ui} too short for a {width} s edge")
    points = [(0.0, 0.0)]
    points += _edge(start - width / 2, width, 0.0, amplitude)
    points += _edge(start + ui - width / 2, width, amplitude, 0.0)
    return points


def write_pwl(path, points, plus="pattern_p", minus="pattern_n", ac=None, breakpoints=True):
    """Writes a single PWL voltage source line, the form that bench_tx includes.

    Without breakpoints the same waveform comes from a behavioural source, whose corners
    do not force time points: ngspice cuts its step to a tenth of the corners' 24 ps
    spacing after each corner, so the corners of a long pattern set most of the time
    points. The step limit then sets them, so a run must give one."""
    if breakpoints:
        small_signal = "" if ac is None else f" dc 0 ac {ac}"
        lines = [f"Vpattern {plus} {minus}{small_signal} pwl("]
        lines += [f"+ {time:.7e} {value:.6f}" for time, value in points]
        lines.append("+ )")
    else:
        if ac is not None:
            raise ValueError("a behavioural pattern has no small-signal input")
        lines = [f"Bpattern {plus} {minus} v = pwl(time,"]
        lines += [f"+ {time:.7e}, {value:.6f}," for time, value in points]
        lines[-1] = lines[-1].rstrip(",") + ")"
    # Written aside and renamed, so that a deck that another thread's ngspice is reading
    # at the time sees either the old file or the new one, never a part.
    partial = f"{path}.partial"
    with open(partial, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(partial, path)


def write_bits_pwl(path, bits, ui, start, vppd, rise_20_80):
    write_pwl(path, bits_pwl_points(bits, ui, start, vppd, rise_20_80))


def write_prbs7_pwl(path, ui, start, nbits, vppd, rise_20_80):
    """Writes nbits of PRBS7 as bench_tx's pattern source; returns the bits."""
    bits = prbs7(nbits)
    write_bits_pwl(path, bits, ui, start, vppd, rise_20_80)
    return bits


if __name__ == "__main__":
    import sys

    from benchlib import UI

    if len(sys.argv) != 2:
        sys.exit("usage: prbs7_pwl.py OUTPUT")
    write_prbs7_pwl(sys.argv[1], UI, 1e-9, 2 * PRBS7_PERIOD, 0.8, 80e-12)
