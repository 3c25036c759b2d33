"""Bench `flow` (command bench of signoff/mirto.toml, run by flow/run.sh): the figures of the
control logic's pass through the kit's stock OpenROAD flow.

  violations            the detailed router's final DRC count (its last 'Number of violations'
                        before 'Complete detail routing') plus the antenna check after it: the
                        largest pin-violation count of the checks that follow the final route
  setup_slack_slow_ns   OpenSTA's worst max-path (setup, recovery) slack, slow Liberty, 5% derate
  hold_slack_slow_ns    its worst min-path (hold, removal) slack, slow Liberty
  setup_slack_fast_ns   the same with the fast Liberty
  hold_slack_fast_ns

usage: python -m mirto.bench_flow ROUTE_LOG STA_SLOW_LOG STA_FAST_LOG
  ROUTE_LOG: the flow's 5_2_route.log; STA_*_LOG: flow/sta.tcl's output at each corner.
Exits non-zero, printing no figure, on a missing, truncated or garbled log.
"""
import math
import re
import sys
from pathlib import Path

DRC_RE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
DONE_RE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
ANT_NET_RE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
ANT_PIN_RE = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$")
STEP_END_RE = re.compile(r"^Elapsed time: \S+\[h:\]min:sec\. CPU time: user ")
ERROR_RE = re.compile(r"^(\[ERROR|Error)")
# a line with one of these tags that its pattern does not read is garbled
TAGGED = (("[INFO DRT-0199]", DRC_RE), ("[INFO DRT-0198]", DONE_RE), ("[INFO ANT-0002]", ANT_NET_RE),
          ("[INFO ANT-0001]", ANT_PIN_RE))

HEADER_RE = re.compile(r"^mirto_sta corner (\S+) liberty (\S+) time_unit (\S+)\s*$")
SLACK_RE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
# The one check_setup warning the design is meant to give: the stored codes' flops are clocked
# by both strobes (en, and por_n's release through the delay cells).
EXPECTED_WARNING = re.compile(r"^Warning: There (?:is|are) \d+ register/latch pins? with multiple clocks\.$")
SECTIONS = ("--- check_setup ---", "--- worst setup paths ---", "--- worst hold paths ---",
            "--- worst slack ---", "--- end ---")


class FlowLogError(ValueError):
    """A log that is missing, truncated or garbled."""


def _read(path):
    p = Path(path)
    if not p.is_file():
        raise FlowLogError(f"{path}: no such file")
    text = p.read_text(errors="replace")
    if not text.strip():
        raise FlowLogError(f"{path}: empty")
    return text.splitlines()


def violations(route_log):
    """Routing DRC plus antenna violations from the flow's detailed-route log (see module doc)."""
    lines = _read(route_log)
    for n, line in enumerate(lines, 1):
        if ERROR_RE.match(line):
            raise FlowLogError(f"{route_log}:{n}: {line.strip()}")
        for prefix, pattern in TAGGED:
            if line.startswith(prefix) and not pattern.match(line):
                raise FlowLogError(f"{route_log}:{n}: unread line {line.strip()!r}")
    drc = [(n, int(m.group(1))) for n, line in enumerate(lines) if (m := DRC_RE.match(line))]
    if not drc:
        raise FlowLogError(f"{route_log}: no 'Number of violations' line from the detailed router")
    last, count = drc[-1]
    done = [n for n, line in enumerate(lines) if n > last and DONE_RE.match(line)]
    if not done:
        raise FlowLogError(f"{route_log}: the detailed router's last pass did not complete")
    tail = lines[done[0] + 1:]
    nets = [int(m.group(1)) for line in tail if (m := ANT_NET_RE.match(line))]
    pins = [int(m.group(1)) for line in tail if (m := ANT_PIN_RE.match(line))]
    if not nets or len(nets) != len(pins):
        raise FlowLogError(f"{route_log}: no complete antenna check after the final route "
                           f"({len(nets)} net and {len(pins)} pin lines)")
    if not any(STEP_END_RE.match(line) for line in tail):
        raise FlowLogError(f"{route_log}: the route step did not finish (no 'Elapsed time' line)")
    return count + max(pins)


def slacks(sta_log, corner):
    """(worst setup slack, worst hold slack) in ns from flow/sta.tcl's log at `corner`."""
    lines = [line.rstrip() for line in _read(sta_log)]
    for n, line in enumerate(lines, 1):
        if ERROR_RE.match(line):
            raise FlowLogError(f"{sta_log}:{n}: {line}")
    headers = [m for line in lines if (m := HEADER_RE.match(line))]
    if len(headers) != 1:
        raise FlowLogError(f"{sta_log}: {len(headers)} 'mirto_sta corner' header lines, need 1")
    got_corner, lib, unit = headers[0].groups()
    if got_corner != corner:
        raise FlowLogError(f"{sta_log}: timed at corner {got_corner}, expected {corner}")
    if unit != "ns":
        raise FlowLogError(f"{sta_log}: time unit {unit}, expected ns")
    index = []
    for s in SECTIONS:
        where = [n for n, line in enumerate(lines) if line == s]
        if len(where) != 1:
            raise FlowLogError(f"{sta_log}: section '{s}' found {len(where)} times (truncated?)")
        index.append(where[0])
    if index != sorted(index):
        raise FlowLogError(f"{sta_log}: sections out of order")
    for line in lines[index[0] + 1:index[1]]:
        if line.startswith("Warning") and not EXPECTED_WARNING.match(line):
            raise FlowLogError(f"{sta_log}: check_setup: {line}")
    found = {}
    for line in lines[index[3] + 1:index[4]]:
        if not line.strip():
            continue
        m = SLACK_RE.match(line)
        if not m:
            raise FlowLogError(f"{sta_log}: unread line in the slack section: {line!r}")
        kind, text = m.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowLogError(f"{sta_log}: worst slack {kind} '{text}' is not a number") from None
        if not math.isfinite(value):
            raise FlowLogError(f"{sta_log}: worst slack {kind} is {text}: no constrained path")
        if kind in found:
            raise FlowLogError(f"{sta_log}: two 'worst slack {kind}' lines")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowLogError(f"{sta_log}: no 'worst slack {kind}' line")
    return found["max"], found["min"]


def figures(route_log, slow_log, fast_log):
    """The bench's figures, in print order."""
    setup_slow, hold_slow = slacks(slow_log, "slow")
    setup_fast, hold_fast = slacks(fast_log, "fast")
    return [("violations", violations(route_log)),
            ("setup_slack_slow_ns", setup_slow), ("hold_slack_slow_ns", hold_slow),
            ("setup_slack_fast_ns", setup_fast), ("hold_slack_fast_ns", hold_fast)]


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("usage: ", 1)[1].split("\n")[0], file=sys.stderr)
        return 2
    try:
        figs = figures(*argv)
    except FlowLogError as e:
        print(f"bench_flow: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
