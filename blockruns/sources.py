# ----------------------------------------------------------------------------
# blockruns/sources.py   bench sources with real edges and impedance
# ----------------------------------------------------------------------------

UNIT_INTERVAL = 125e-12          # 8 Gb/s
CLOCK_PERIOD  = 250e-12          # 4 GHz half-rate clock
EDGE          = 15e-12           # source edge, 0 to 100 %
SOURCE_OHMS   = 100              # source impedance of every bench driver


def pwl_points(levels, start, step, edge=EDGE):
    """PWL corner points of a level sequence, one level a step, each change ramped over one edge."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            time = start + index * step
            points.append((time, levels[index - 1]))
            points.append((time + edge, levels[index]))
    return points


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def digital(name, node, bits, start, step, vdd, vss="0"):
    """A CMOS data source behind the bench's source impedance, holding bit k from start + k*step."""
    levels = [vdd if bit else 0.0 for bit in bits]
    return (f"V{name} {name}_source {vss} {pwl(pwl_points(levels, start, step))}\n"
            f"R{name} {name}_source {node} {SOURCE_OHMS}")


def static(name, node, level, vss="0"):
    """A code or control pin held at a rail through the source impedance."""
    return f"V{name} {name}_source {vss} {level:.6g}\nR{name} {name}_source {node} {SOURCE_OHMS}"


def clock(name, node, vdd, delay, period=CLOCK_PERIOD, edge=EDGE, vss="0"):
    """A square clock, rising at delay + k*period, behind the source impedance."""
    high = period / 2 - edge
    return (f"V{name} {name}_source {vss} PULSE(0 {vdd:.6g} {delay:.6g} {edge:.6g} {edge:.6g} "
            f"{high:.6g} {period:.6g})\n"
            f"R{name} {name}_source {node} {SOURCE_OHMS}")


def crossing_of_source(delay, edge=EDGE):
    """Mid-rail crossing of a source edge that starts at delay."""
    return delay + edge / 2


def supply(name, node, vss="0"):
    """A supply at vdd through 10 mohm, which keeps trap integration from stalling on the branch."""
    return f"V{name} {name}_source {vss} {{vdd}}\nR{name} {name}_source {node} 10m"
