"""Runs the model's ngspice decks in the run folder and reads back what they print."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"
MINUTES = 10

# Any of these makes a run worthless. ngspice goes on after a failed measure with whatever the
# name held before, and after a failed operating point with a transient one.
FATAL = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small"
                   r"|\bfailed!|no such (vector|variable)|is not available|cannot alter|unknown model type"
                   r"|unable to find definition|transient op|doanalyses")


class SimulationFailed(Exception):
    pass


def prepare(template, substitutions, parameters):
    """The deck with its $NAMEs filled in and the given .params after its own."""
    text = (DECKS / template).read_text()
    names = "|".join(sorted(substitutions, key=len, reverse=True))
    text = re.sub(r"\$(%s)\b" % names, lambda match: str(substitutions[match[1]]), text)
    body, end = re.subn(r"(?im)^\.end\s*\Z", "", text.rstrip() + "\n")
    if end != 1:
        raise SimulationFailed("%s does not close with .end" % template)
    lines = [".param %s=%s" % (name, value) for name, value in parameters.items()]
    return body + "\n".join(lines) + "\n.end\n"


def run(template, name, folder, substitutions, parameters):
    """Run one deck and return its log; any sign of a failed simulation raises."""
    folder = Path(folder)
    deck = folder / ("%s.sp" % name)
    log = folder / ("%s.log" % name)
    deck.write_text(prepare(template, substitutions, parameters))
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SimulationFailed("%s ran for more than %d minutes" % (deck, MINUTES)) from None
    text = log.read_text(errors="replace")
    problem = FATAL.search(text)
    if problem:
        line = text[text.rfind("\n", 0, problem.start()) + 1:text.find("\n", problem.end())].strip()
        raise SimulationFailed("%s: %s (see %s)" % (name, line, log))
    if done.returncode != 0:
        raise SimulationFailed("%s: ngspice exited with %d (see %s)" % (name, done.returncode, log))
    return text


def figures(text, names):
    """The values that a deck echoed as 'name = number'; each must be there once, and finite."""
    found = {}
    for name in names:
        values = re.findall(r"(?m)^%s = (\S+)\s*$" % re.escape(name), text)
        if len(values) != 1:
            raise SimulationFailed("%s printed %d times, not once" % (name, len(values)))
        try:
            value = float(values[0])
        except ValueError:
            raise SimulationFailed("%s is not a number: %r" % (name, values[0])) from None
        if not math.isfinite(value):
            raise SimulationFailed("%s is %s" % (name, value))
        found[name] = value
    return found


def paths():
    return {"SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
            "PDK_ROOT": os.environ["PDK_ROOT"], "ROOT": ROOT}
