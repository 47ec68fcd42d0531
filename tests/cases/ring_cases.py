# ==============================================================================
# ring_cases.py  Clock waveforms for the ring measure
# ==============================================================================

VDD     = 1.8
PERIOD  = 250e-9
CURRENT = 1.2e-6
CYCLES  = 24


def cycle_points(start, period, before, low, high):
    """One cycle of clk as corners of a trapezoid, rising from the low of the cycle before."""
    return [(start, before), (start + 0.1 * period, high), (start + 0.5 * period, high),
            (start + 0.6 * period, low)]


def write(folder, cycles=CYCLES, period=PERIOD, lows=None, highs=None, current=CURRENT, vdd=VDD):
    """ring.dat with the given cycles; lows and highs map a cycle index to its levels."""
    lows, highs = lows or {}, highs or {}
    points = []
    for index in range(cycles):
        points += cycle_points(index * period, period, lows.get(index - 1, 0.0), lows.get(index, 0.0),
                               highs.get(index, vdd))
    points.append((cycles * period, lows.get(cycles - 1, 0.0)))
    rows = ["# written by tests/cases/ring_cases.py", "time v(vdd) v(clk) i(vring)"]
    rows += [f"{time:.12e} {vdd:.6f} {clk:.9f} {current:.6e}" for time, clk in points]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring.dat").write_text("\n".join(rows) + "\n")
    return folder
