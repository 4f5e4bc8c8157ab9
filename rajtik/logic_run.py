import pathlib
import re
import resource
import shutil
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LATCH_CELL = re.compile(r"^\s*(\d+)(?:\s+\S+)?\s+(?:\$(?:_DLATCH|_SR_|dlatch|adlatch|sr\b)|sg13g2_dl[hl])\S*",
                        re.MULTILINE)


class RunError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RunError(f"{name}: not found on PATH")
    return path


def run(command, folder, log_name, timeout):
    """Run a command in folder, keep its output in log_name and return it."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{command[0]}: no end within {timeout} s") from error
    text = result.stdout + result.stderr
    (pathlib.Path(folder) / log_name).write_text(text)
    return result.returncode, text


def child_seconds():
    """User and system time of every child process that has ended and been waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures(text, names):
    """Integer figures printed as 'name = value', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise RunError(f"{name}: printed more than once")
        try:
            found[name] = int(value)
        except ValueError as error:
            raise RunError(f"{name}: '{value}' is not a whole number") from error
        if found[name] < 0:
            raise RunError(f"{name}: negative count {found[name]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError("not printed: " + ", ".join(missing))
    return found


def reached_end(text, end_line):
    return any(line.strip() == end_line for line in text.splitlines())


def failed_checks(text):
    return [line.strip() for line in text.splitlines() if line.lstrip().startswith("FAIL")]


def latch_count(stat_text):
    """Latch cells in a Yosys 'stat' listing."""
    if not re.search(r"^\s*\d+(?:\s+\S+)?\s+cells\s*$", stat_text, re.MULTILINE):
        raise RunError("no cell statistics in the synthesis log")
    return sum(int(match.group(1)) for match in LATCH_CELL.finditer(stat_text))


DETECT_LINE = re.compile(r"^monitor detect: N = (\d+), error ([+-])1%, phase (\d+), "
                         r"(?:flag after (\d+) cycles|no flag within (\d+) cycles)\s*$")


def detect_cycles(text, modes=(8, 10, 12), phases=16):
    """Worst REF cycles from the error's onset to the monitor flag, over every case printed.

    A case without a flag counts one cycle beyond the span it was watched for."""
    worst = None
    seen = {}
    for line in text.splitlines():
        if not line.startswith("monitor detect:"):
            continue
        match = DETECT_LINE.match(line.strip())
        if not match:
            raise RunError(f"unparsed monitor line: {line.strip()}")
        n, sign, phase, flagged, span = match.groups()
        cycles = int(flagged) if flagged is not None else int(span) + 1
        worst = cycles if worst is None else max(worst, cycles)
        seen.setdefault((int(n), sign), set()).add(int(phase))
    short = [f"N = {n} {sign}1%" for n in modes for sign in "+-" if len(seen.get((n, sign), ())) < phases]
    if short:
        raise RunError(f"fewer than {phases} onset phases: " + ", ".join(short))
    return worst
