"""Synthetic wrdata files for the tests: piecewise-linear waveforms sampled on a fixed grid."""


def ramp(points):
    """A function of time from (time_s, volts) corners."""
    def value(time):
        if time <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1]
    return value


def write(path, signals, stop_s, step_s=5e-12):
    names = list(signals)
    lines = [" ".join(["time"] + [f"v({name})" for name in names])]
    count = int(round(stop_s / step_s))
    for step in range(count + 1):
        time = step * step_s
        lines.append(" ".join([f"{time:.6e}"] + [f"{signals[name](time):.6e}" for name in names]))
    path.write_text("\n".join(lines) + "\n")
