# Subcircuits of a SPICE netlist

import re

from analysis.waveform import MeasurementError


def cards(text):
    """The netlist's lines with continuations joined and comments dropped, with their line numbers."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasurementError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def subcircuit(text, name):
    """(ports, [(line number, words)]) of one subcircuit, names in lower case."""
    found, inside, elements = None, False, []
    for number, line in cards(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name and found is None:
            found, inside = words[2:], True
        elif words[0].startswith(".ends") and inside:
            inside = False
        elif inside:
            elements.append((number, words))
    if found is None:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    if inside:
        raise MeasurementError(f"the subcircuit {name} has no .ends (truncated netlist)")
    return found, elements


def instance(words):
    """(nodes, model) of a subcircuit call: the model is the last word that is no parameter."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1] if plain else ""
