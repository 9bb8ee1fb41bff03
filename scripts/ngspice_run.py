import re
import subprocess

from run_folder import BenchError

FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                     r"unable to open|no such command|is not a valid|undefined parameter|could not find", re.I)


def ngspice(folder, deck, log, arguments=()):
    """Run a deck, named from the run folder, in the run folder; any error fails the bench."""
    with open(folder / log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", *arguments, deck], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    errors = [line for line in text.split("\n") if FAILURE.search(line)]
    if done.returncode or errors:
        reason = errors[0].strip() if errors else f"exit {done.returncode}"
        raise BenchError(f"{deck}: ngspice failed ({reason}); see {folder / log}")
    return text


def printed(text, name):
    """The last value printed as 'name = value'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"no value printed for {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{name} = {found[-1]} is not a number") from None
