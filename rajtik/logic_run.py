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


WINDOW = 256
COUNT_MODULUS = 1024

DETECT_LINE = re.compile(r"^monitor detect: (loop|step \d+), N = (\d+), error ([+-])1%, phase (\d+), "
                         r"(?:flag after (\d+) cycles|no flag within (\d+) cycles)\s*$")
TRACE_LINE = re.compile(r"^monitor trace: (loop|step \d+), N = (\d+), error ([+-])1%, onset at (\d+):((?: \d+)+)\s*$")


def window_detections(n, onset, counts):
    """REF cycles from the onset to the monitor flag at every phase of the window, from the TAP count
    sampled once a cycle, with None where no window within the trace is flagged.

    counts[onset] is the sample before the REF edge of the onset, and the monitor's window that
    ends at the edge onset + m sums counts[onset + m] - counts[onset + m - 256]. Phase p is the
    cycle of its window at the onset, so its windows end at m = 256 - p, 512 - p and so on. The
    difference modulo 1024 equals the monitor's sum while a window counts fewer than 1024."""
    if onset < WINDOW - 1:
        raise RunError(f"monitor trace: {onset} samples before the onset, {WINDOW - 1} needed")
    target = 32 * n
    span = len(counts) - 1 - onset
    found = []
    for phase in range(WINDOW):
        cycles = WINDOW - phase
        flagged = None
        while cycles <= span:
            total = (counts[onset + cycles] - counts[onset + cycles - WINDOW]) % COUNT_MODULUS
            if abs(total - target) >= 2:
                flagged = cycles
                break
            cycles += WINDOW
        found.append(flagged)
    return found, span


def detect_cycles(text, modes=(8, 10, 12), places=10):
    """Worst REF cycles from a 1% error's onset to the monitor flag, over every phase of the window.

    Each trace is judged at all 256 phases, and every copy of the monitor printed for it must flag
    in the cycle that the trace gives for its phase. A phase without a flag counts one cycle beyond
    its trace. Returns the worst and where it was found."""
    traces = {}
    copies = {}
    for line in text.splitlines():
        if line.startswith("monitor trace:"):
            match = TRACE_LINE.match(line.strip())
            if not match:
                raise RunError(f"unparsed monitor trace: {line.strip()[:80]}")
            source, n, sign, onset, values = match.groups()
            key = (source, int(n), sign)
            if key in traces:
                raise RunError(f"monitor trace printed twice: {source}, N = {n}, {sign}1%")
            traces[key] = (int(onset), [int(value) for value in values.split()])
        elif line.startswith("monitor detect:"):
            match = DETECT_LINE.match(line.strip())
            if not match:
                raise RunError(f"unparsed monitor line: {line.strip()}")
            source, n, sign, phase, flagged, span = match.groups()
            copies.setdefault((source, int(n), sign), []).append(
                (int(phase), int(flagged) if flagged is not None else None))

    sources = ["loop"] + [f"step {place}" for place in range(places)]
    missing = [f"{source}, N = {n}, {sign}1%" for source in sources for n in modes for sign in "+-"
               if (source, n, sign) not in traces]
    if missing:
        raise RunError("monitor traces missing: " + "; ".join(missing))
    stray = [key for key in copies if key not in traces]
    if stray:
        raise RunError("monitor copies without a trace: " + "; ".join(f"{s}, N = {n}, {g}1%" for s, n, g in stray))

    worst = None
    where = None
    for key, (onset, counts) in traces.items():
        source, n, sign = key
        found, span = window_detections(n, onset, counts)
        if not copies.get(key):
            raise RunError(f"monitor trace {source}, N = {n}, {sign}1% has no copy to check it")
        for phase, flagged in copies[key]:
            if found[phase] != flagged:
                raise RunError(f"monitor copy at phase {phase} ({source}, N = {n}, {sign}1%) flagged after "
                               f"{flagged} cycles, the window sums give {found[phase]}")
        for phase, flagged in enumerate(found):
            cycles = flagged if flagged is not None else span + 1
            if worst is None or cycles > worst:
                worst = cycles
                where = f"{source}, N = {n}, {sign}1%, phase {phase}"
    return worst, where
