#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_run.py    Run a bench command and print its CPU seconds
# ----------------------------------------------------------------------------
"""usage: cpu_run.py COMMAND [ARGUMENT ...]; passes the command's output and exit status through and adds
`cpu_s = N`, the user and system time of the command and every process it waited for."""

import resource
import subprocess
import sys


def run(command):
    """(exit status, CPU seconds) of one command."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        status = subprocess.run(command).returncode
    except OSError as error:
        print(f"error: {command[0]}: {error.strerror}", file=sys.stderr)
        return 127, None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return status, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    status, seconds = run(argv[1:])
    if seconds is not None:
        sys.stdout.flush()
        print(f"cpu_s = {seconds:.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
