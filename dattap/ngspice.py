import os
import re
import sys

TROUBLE = re.compile(r"Timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"^\s*Error\b|^\s*error:|failed!|no such vector", re.M | re.I)
COMMAND = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def trouble(log):
    """The first line of an ngspice log that says the run went wrong, or None."""
    found = TROUBLE.search(log)
    return found.group(0).strip() if found else None


def environment(*extra):
    """The folder, header and netlist that signoff hands a command bench, and
    any extra variables, by name. A missing one raises KeyError with its name."""
    return {name: os.environ[name] for name in COMMAND + extra}


def given(prog, *extra):
    """environment(*extra) for a command bench's main, or None once it has
    said on stderr which variable is missing."""
    try:
        return environment(*extra)
    except KeyError as missing:
        print(f"{prog}: {missing} is not set", file=sys.stderr)
        return None
