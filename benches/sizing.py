"""Post script of the sizing bench: hand model against the simulated ring, and the ring's linearity."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import benchlog  # noqa: E402
from benchlog import BenchLogError  # noqa: E402

POINTS = (0.5, 0.6, 0.7, 0.8, 0.9, 0.98, 0.99, 1.0, 1.01, 1.02, 1.1, 1.2, 1.3, 1.4, 1.5)
MODEL_POINTS = (0.5, 1.0, 1.5)


def label(point):
    """0.5 -> 0p5, 1.0 -> 1p0, 1.02 -> 1p02"""
    text = f"{point:.2f}".rstrip("0")
    return (text + "0" if text.endswith(".") else text).replace(".", "p")


def read_frequencies(figures):
    """({point: Hz}, I_ref in A) from the bench's figures; every point must have a positive frequency."""
    if "bench_iref_ua" not in figures:
        raise BenchLogError("the log has no bench_iref_ua")
    iref = figures["bench_iref_ua"] * 1e-6
    if not iref > 0:
        raise BenchLogError(f"bench_iref_ua = {figures['bench_iref_ua']} is not a current")
    frequencies = {}
    for point in POINTS:
        name = f"f_{label(point)}_mhz"
        if name not in figures:
            raise BenchLogError(f"the log has no {name}: the ring gave no period at {point} I_ref")
        if not figures[name] > 0:
            raise BenchLogError(f"{name} = {figures[name]} is not a frequency")
        frequencies[point] = figures[name] * 1e6
    return frequencies, iref


def model_errors(frequencies, model, iref, vdd):
    """{point: (model Hz, signed error in % of the simulated frequency)} at 0.5, 1 and 1.5 I_ref."""
    errors = {}
    for point in MODEL_POINTS:
        predicted = model(point * iref, vdd)
        errors[point] = (predicted, 100 * (predicted - frequencies[point]) / frequencies[point])
    return errors


def linearity(currents, frequencies):
    """Residuals from the least-squares line in % of the line's span over the currents given."""
    count = len(currents)
    if count < 3 or len(frequencies) != count:
        raise BenchLogError(f"a line through {count} currents and {len(frequencies)} frequencies says nothing")
    mean_current = sum(currents) / count
    mean_frequency = sum(frequencies) / count
    spread = sum((current - mean_current) ** 2 for current in currents)
    slope = sum((current - mean_current) * (frequency - mean_frequency) for current, frequency in zip(currents, frequencies)) / spread
    span = slope * (max(currents) - min(currents))
    if not span > 0:
        raise BenchLogError("the frequency does not rise with the control current")
    return [100 * (frequency - mean_frequency - slope * (current - mean_current)) / span for current, frequency in zip(currents, frequencies)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = benchlog.log_path(argv)
    try:
        vdd = benchlog.supply()
        text = log.read_text()
        benchlog.operating_point(text)
        frequencies, iref = read_frequencies(benchlog.read_figures(text, ("f_", "bench_")))
        from badtile import schematic, sizing

        ring = sizing.Ring.from_netlist(schematic.read(ROOT / "build" / "netlist" / "ring.spice"))
        errors = model_errors(frequencies, ring.frequency, iref, vdd)
        residuals = linearity([point * iref for point in POINTS], [frequencies[point] for point in POINTS])
    except (OSError, ValueError, BenchLogError) as error:
        return benchlog.fail("sizing", error)
    for point, (predicted, error) in errors.items():
        print(f"model_{label(point)}_mhz = {predicted / 1e6:.4f}")
        print(f"model_error_{label(point)}_pct = {error:.2f}")
    print(f"frequency_error_pct = {max(abs(error) for _, error in errors.values()):.2f}")
    for point, residual in zip(POINTS, residuals):
        print(f"residual_{label(point)}_pct_span = {residual:.4f}")
    print(f"linearity_pct_span = {max(abs(residual) for residual in residuals):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
