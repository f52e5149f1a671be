# ----------------------------------------------------------------------------
# figures.py    Figure printing and error exit of the model benches
# ----------------------------------------------------------------------------
"""Figures go to stdout as 'name = number'; a value that is not a finite number is never printed as a
figure, and any fit, build or measurement error ends the bench with a non-zero exit."""

import math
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


def main(run):
    try:
        return run(printer())
    except (fit_deck.FitError, loop_response.ResponseError, plant_file.ParameterError, rawfile.RawFileError,
            FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
