# Stimulus timing of the late acquisition deck

import re

import pytest

from analysis.coupling import SUFFIXES
from analysis.netlist import cards
from conftest import ROOT

DECK = ROOT / "benches" / "acquisition_late.sp"
VDD = 1.8
NUMBER = re.compile(r"(?<![\w.])(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(?![\w.])", re.I)
LONG_TRACK = 5e-9


class StimulusError(Exception):
    pass


def evaluate(text, parameters):
    """A number or {expression} of the deck, in SI units."""
    python = NUMBER.sub(lambda match: repr(float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1)),
                        text.strip("{}"))
    try:
        return float(eval(python, {"__builtins__": {}}, dict(parameters)))
    except (NameError, SyntaxError) as error:
        raise StimulusError(f"cannot evaluate {text!r}: {error}") from None


def read_deck(text):
    """Parameters and the pwl corners of each source, by source name."""
    parameters, sources = {"vdd": VDD}, {}
    for _, line in cards(text):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                parameters[name] = evaluate(value, parameters)
    for _, line in cards(text):
        match = re.match(r"(v\w+)\s+\S+\s+\S+\s+pwl\((.*)\)\s*$", line, re.I)
        if match:
            values = [evaluate(token, parameters) for token in match.group(2).split()]
            if len(values) % 2:
                raise StimulusError(f"{match.group(1)}: odd number of pwl values")
            sources[match.group(1)] = list(zip(values[0::2], values[1::2]))
    return parameters, sources


def ramps(corners):
    """Each change of a pwl source as (start, end, from, to)."""
    return [(t0, t1, v0, v1) for (t0, v0), (t1, v1) in zip(corners, corners[1:]) if v0 != v1]


def late_steps(text):
    """For each track edge of the clock input that starts a long track phase, as in the acquisition
    measurement: how long before that edge the input step is centred, how long the hold phase
    before it lasts, and the step's direction."""
    _, sources = read_deck(text)
    for name in ("vclock", "vsource_p", "vsource_n"):
        if name not in sources:
            raise StimulusError(f"no pwl source {name}")
    clock = ramps(sources["vclock"])
    falls = [(start + end) / 2 for start, end, low, high in clock if high < low]
    found = []
    for index, (start, end, low, high) in enumerate(clock):
        after = clock[index + 1][0] if index + 1 < len(clock) else float("inf")
        if high <= low or after - end < LONG_TRACK:
            continue
        edge = (start + end) / 2
        hold_start = max(fall for fall in falls if fall < edge)
        steps = [step for step in ramps(sources["vsource_p"]) if hold_start < step[0] and step[1] <= start]
        if len(steps) != 1:
            raise StimulusError(f"{len(steps)} input steps in the hold before the edge at {edge:.4g} s")
        step_start, step_end, before, later = steps[0]
        found.append((edge - (step_start + step_end) / 2, edge - hold_start, "rise" if later > before else "fall"))
    if {direction for _, _, direction in found} != {"rise", "fall"}:
        raise StimulusError("both step directions are needed")
    return found


def test_steps_are_centred_0p2_ns_before_the_track_edge_of_a_2_ns_hold():
    found = late_steps(DECK.read_text())
    assert [direction for _, _, direction in found] == ["rise", "fall"]
    for lead, hold, _ in found:
        assert lead == pytest.approx(0.2e-9, abs=1e-13)
        assert hold == pytest.approx(2e-9, abs=1e-13)


def test_inputs_step_in_antiphase():
    parameters, sources = read_deck(DECK.read_text())
    positive, negative = sources["vsource_p"], sources["vsource_n"]
    assert [time for time, _ in positive] == [time for time, _ in negative]
    for (_, high), (_, low) in zip(positive, negative):
        assert high + low == pytest.approx(2 * parameters["common"])
    assert max(value for _, value in positive) - min(value for _, value in positive) == pytest.approx(0.4)


@pytest.mark.parametrize("lead", ["0.3n", "0.5n", "1n"])
def test_step_time_follows_the_lead_parameter(lead):
    text = DECK.read_text().replace("lead=0.2n", f"lead={lead}")
    expected = evaluate(lead, {})
    assert [round(found[0] / 1e-12) for found in late_steps(text)] == [round(expected / 1e-12)] * 2


@pytest.mark.parametrize("edit, message", [
    (("lead=0.2n", "lead=-0.1n"), "0 input steps"),
    (("lead=0.2n", "lead=2.5n"), "0 input steps"),
    (("{fall_at-edge/2} 1.3 {fall_at+edge/2} 0.9", "{fall_at-edge/2} 1.3 {fall_at+edge/2} 1.3"), "0 input steps"),
    (("vclock clock_source 0 pwl(", "vclock clock_source 0 pulse("), "no pwl source vclock"),
    (("lead=0.2n", "lead=0.2q"), "cannot evaluate"),
])
def test_garbled_stimulus_fails(edit, message):
    text = DECK.read_text()
    assert edit[0] in text
    with pytest.raises(StimulusError, match=message):
        late_steps(text.replace(*edit))
