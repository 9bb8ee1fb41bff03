import re
import subprocess
from pathlib import Path

from run_folder import BenchError

ROOT = Path(__file__).resolve().parent.parent
TOP = "tolzq_tb"
BINARY = "tolzq_tb.vvp"
MAX_CLOCKS = 60000  # word clocks a scenario may take before the testbench stops it

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
FATAL = re.compile(r"^\s*(FATAL|ERROR)\b|\$fatal|internal error|assertion failed", re.I)
FAILED = re.compile(r"^FAIL:\s*(.*)$")
UNKNOWN = re.compile(r"^[-+]?[0-9]*[xXzZ]")
PORT_WARNING = re.compile(r"warning:.*\bport\b", re.I)
PACKAGE = re.compile(r"^\s*package\s", re.M)


def sources(root=ROOT):
    """The RTL and the model, one module a file; the testbench is among the model files. Files that
    hold a package come first, because Icarus needs a package before its import."""
    found = sorted((root / "rtl").glob("*.sv")) + sorted((root / "model").glob("*.sv"))
    if not found:
        raise BenchError(f"no SystemVerilog under {root / 'rtl'} or {root / 'model'}")
    return sorted(found, key=lambda path: not PACKAGE.search(path.read_text(errors="replace")))


def compile_model(folder, files=None, top=TOP):
    """Compile once into the run folder; any compiler error or warning about a port fails."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = [Path(path) for path in (files if files is not None else sources())]
    if missing := [str(path) for path in files if not path.is_file()]:
        raise BenchError(f"missing source: {', '.join(missing)}")
    binary = folder / BINARY
    binary.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, files)],
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "compile.log").write_text(text)
    port_trouble = [line for line in text.split("\n") if PORT_WARNING.search(line)]
    if done.returncode or not binary.is_file() or port_trouble:
        lines = [line for line in text.split("\n") if line.strip()]
        reason = (port_trouble or lines or [f"exit {done.returncode}"])[0]
        raise BenchError(f"iverilog failed ({reason}); see {folder / 'compile.log'}")
    return binary


def parse(text):
    """({name: value}, [failed checks]) of a testbench log; a figure given as X or Z, or a value
    that is not a number, fails, and so does a name printed twice with different values."""
    figures, failures = {}, []
    for line in text.split("\n"):
        if match := FAILED.match(line.strip()):
            failures.append(match.group(1).strip())
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if UNKNOWN.match(value):
            raise BenchError(f"{name} = {value} is unknown (X or Z) where a figure should be")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value!r} is not a number") from None
        if name in figures and figures[name] != number:
            raise BenchError(f"{name} is printed twice, as {figures[name]:g} and {number:g}")
        figures[name] = number
    return figures, failures


def run(binary, scenario, parameters, log, expected=(), plusargs=None, max_clocks=MAX_CLOCKS):
    """Run one scenario with a parameter file; returns ({name: value}, [failed checks]).

    A non-zero exit, a $fatal, a run that reaches max_clocks (the testbench stops it with a
    $fatal), a missing end line or a missing expected figure fails.
    """
    binary, parameters, log = Path(binary).resolve(), Path(parameters).resolve(), Path(log).resolve()
    if not binary.is_file():
        raise BenchError(f"{binary} is not compiled")
    if not parameters.is_file():
        raise BenchError(f"parameter file {parameters} does not exist")
    arguments = [f"+scenario={scenario}", f"+parameters={parameters}", f"+max_clocks={int(max_clocks)}"]
    for name, value in (plusargs or {}).items():
        arguments.append(f"+{name}={value}")
    with open(log, "w") as stream:
        done = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=log.parent, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    fatal = [line.strip() for line in text.split("\n") if FATAL.search(line)]
    if done.returncode or fatal:
        reason = fatal[0] if fatal else f"exit {done.returncode}"
        raise BenchError(f"{scenario}: {reason}; see {log}")
    figures, failures = parse(text)
    if figures.get("scenario_done") != 1:
        raise BenchError(f"{scenario}: the run ended without finishing its scenario; see {log}")
    if missing := [name for name in expected if name not in figures]:
        raise BenchError(f"{scenario}: no figure for {', '.join(missing)}; see {log}")
    return figures, failures
