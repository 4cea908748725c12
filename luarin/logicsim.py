# ==============================================================================
# logicsim.py           Verdicts of the logic bench's Icarus runs
# ==============================================================================
import re
from dataclasses import dataclass, field

CASE = re.compile(r"^CASE (\S+) (PASS|FAIL)(?: checks=(\d+) failures=(\d+))?(.*)$", re.MULTILINE)
CHECK = re.compile(r"^CHECK FAIL (\S+): (.*)$", re.MULTILINE)
RESET = re.compile(r"^RESET outputs=(\d+) unknown=(\d+)((?: \S+)*)\s*$", re.MULTILINE)


@dataclass
class Case:
    name: str
    ran: bool
    passed: bool
    checks: int = 0
    failures: int = 0
    reasons: list = field(default_factory=list)
    notes: str = ""


def parse_case(name, text, returncode=0):
    """One case's verdict from its transcript.

    A case that printed no verdict line of its own (a crash, a time-out, a fatal error) did not run to its
    end: it counts as one failure, with the transcript's last line as its reason. A PASS with failed checks
    in its transcript, with a non-zero exit or with no checks, is a failure too.
    """
    found = [m for m in CASE.finditer(text) if m.group(1) == name]
    reasons = [m.group(2) for m in CHECK.finditer(text) if m.group(1) == name]
    if len(found) != 1 or found[0].group(3) is None:
        tail = [ln for ln in text.splitlines() if ln.strip()]
        why = tail[-1].strip() if tail else "no output"
        return Case(name, ran=False, passed=False, failures=1, reasons=[f"no verdict: {why}"])
    m = found[0]
    checks = int(m.group(3))
    failures = max(int(m.group(4)), len(reasons))
    if m.group(2) == "FAIL" or returncode != 0:
        failures = max(failures, 1)
    if returncode != 0:
        reasons.append(f"exit status {returncode}")
    if checks == 0:
        failures = max(failures, 1)
        reasons.append("no checks ran")
    return Case(name, ran=True, passed=failures == 0, checks=checks, failures=failures, reasons=reasons,
                notes=m.group(5).strip())


def parse_reset(text):
    """(outputs, unknown outputs, their names) from the reset test; raises ValueError without its line."""
    found = list(RESET.finditer(text))
    if len(found) != 1:
        raise ValueError(f"reset test: {len(found)} RESET lines in its transcript")
    m = found[0]
    outputs, unknown = int(m.group(1)), int(m.group(2))
    names = m.group(3).split()
    if outputs == 0 or unknown != len(names) or unknown > outputs:
        raise ValueError(f"reset test: garbled line {m.group(0)!r}")
    return outputs, unknown, names
