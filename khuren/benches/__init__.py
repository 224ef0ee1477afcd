# ==============================================================================
# khuren.benches: block benches and their shared report step
# ==============================================================================
import resource
import sys

from khuren import spice
from khuren.measure.edges import MeasurementError


def report(run):
    """Run a bench and print its figures as sign-off reads them, or its error with exit code 2."""
    try:
        figures = run()
    except (spice.SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0
