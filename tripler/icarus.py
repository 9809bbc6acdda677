import re
import subprocess
from pathlib import Path

_TROUBLE = re.compile(r"(?im)^.*\b(error|sorry|fatal)\b.*$")


class IcarusError(RuntimeError):
    pass


def _run(command, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError as missing:
        raise IcarusError(f"{command[0]} is not installed") from missing
    return done.returncode, done.stdout + done.stderr


def build(sources, top, output, cwd, parameters=None):
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise IcarusError(f"missing source {', '.join(missing)}")
    defines = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    code, text = _run(["iverilog", "-g2012", "-s", top, "-o", str(output), *defines, *map(str, sources)], cwd)
    trouble = _TROUBLE.search(text)
    if code or trouble or not Path(cwd, output).is_file():
        raise IcarusError(f"iverilog failed on {top} (exit {code}): {trouble.group(0) if trouble else text.strip()}")
    return text


def simulate(compiled, cwd, log=None):
    code, text = _run(["vvp", "-n", str(compiled)], cwd)
    if log:
        Path(cwd, log).write_text(text)
    trouble = _TROUBLE.search(text)
    if code or trouble:
        raise IcarusError(f"vvp {compiled} failed (exit {code}): {trouble.group(0) if trouble else 'no message'}")
    return text


def summary(text, pattern):
    lines = [line.strip() for line in text.splitlines() if line.startswith("summary:")]
    if len(lines) != 1:
        raise IcarusError(f"{len(lines)} summary lines, one expected")
    found = re.fullmatch(pattern, lines[0])
    if not found:
        raise IcarusError(f"unparsed summary line {lines[0]!r}")
    return tuple(int(group) for group in found.groups())
