import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    pass


def run_folder():
    names = ["SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    if missing := [name for name in names if not os.environ.get(name)]:
        raise BenchError(f"run me through signoff (sim or run): {', '.join(missing)} not set")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise BenchError("SPICE_USERINIT_DIR is not set, so ngspice would load no device models")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name, source in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        path = Path(os.environ[source])
        if not path.is_file():
            raise BenchError(f"{source} names {path}, which does not exist")
        if path.resolve() != (folder / name).resolve():
            (folder / name).unlink(missing_ok=True)
            (folder / name).symlink_to(path.resolve())
    link = folder / "root"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT)
    (folder / "standins.spice").write_text(standins())
    return folder


def supply():
    """The corner's supply in volts."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError(f"SIGNOFF_VDD is {os.environ.get('SIGNOFF_VDD')!r}, not a voltage") from None


def standin_names():
    return [name for name in os.environ.get("TOLZQ_STANDIN", "").split(",") if name]


def standins():
    """Behavioural stand-ins for bring-up, named in TOLZQ_STANDIN; ngspice keeps the first definition."""
    names = standin_names()
    text = ["* behavioural stand-ins: " + (" ".join(names) or "none")]
    for name in names:
        path = ROOT / "benches" / "standin" / f"{name}.sp"
        if not path.is_file():
            raise BenchError(f"no stand-in for {name} ({path})")
        text.append(path.read_text())
    return "\n".join(text) + "\n"
