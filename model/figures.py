# ----------------------------------------------------------------------------
# figures.py    Figure printing and error exit of the model benches
# ----------------------------------------------------------------------------
"""Figures go to stdout as 'name = number'; a value that is not a finite number is never printed as a
figure, and any fit, build or measurement error ends the bench with a non-zero exit. A bench that fails
still prints the CPU time that it spent, which the CPU report of the sign-off run needs."""

import math
import resource
import sys

import fit_deck
import loop_response
import plant_file
import rawfile


class FigureError(ValueError):
    pass


def printer(stream=None):
    def print_figure(name, value):
        value = float(value)
        if not math.isfinite(value):
            print(f"note: {name} was not measured ({value})", file=stream or sys.stdout)
            return
        print(f"{name} = {value:.6g}", file=stream or sys.stdout, flush=True)
    return print_figure


def cpu_seconds():
    """CPU time of this process and its finished children."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def main(run, errors=()):
    """Runs a bench; errors lists the bench's own error types, reported like a fit or measurement error."""
    start = cpu_seconds()
    try:
        return run(printer())
    except BaseException as error:
        printer()("cpu_s", cpu_seconds() - start)
        if isinstance(error, (fit_deck.FitError, loop_response.ResponseError, plant_file.ParameterError,
                              rawfile.RawFileError, FigureError) + tuple(errors)):
            print(f"error: {error}", file=sys.stderr)
            return 1
        raise
