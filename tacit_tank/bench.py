"""Entry point shared by the command benches.

A run that fails for a known reason (ngspice, the analysis, a measurement, the model or the trim search) prints
one line naming the bench on stderr and exits with status 1, so the sign-off run records it as failed.
"""

import sys

from .measure import MeasurementError
from .model import ModelError
from .negres import AnalysisError
from .spice import SimulationError
from .trim import TrimError

EXPECTED = (SimulationError, AnalysisError, MeasurementError, ModelError, TrimError)


def run(name, main):
    """Call a bench's main(); a known failure becomes one stderr line and exit status 1."""
    try:
        main()
    except EXPECTED as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
