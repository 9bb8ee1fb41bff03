import re

from run_folder import BenchError

DIGITS = re.compile(r"\d+")


def family(name):
    return DIGITS.sub("N", name)


def scales(values):
    found = {}
    for name, value in values.items():
        key = family(name)
        found[key] = max(found.get(key, 0.0), abs(value))
    return found


def drift(measured, committed):
    if not measured or not committed:
        raise BenchError("a parameter set to compare is empty")
    missing = sorted(set(committed) - set(measured))
    extra = sorted(set(measured) - set(committed))
    full_scale = scales(committed)
    worst, worst_name = 0.0, None
    for name in sorted(set(measured) & set(committed)):
        scale = full_scale[family(name)]
        difference = abs(measured[name] - committed[name])
        # A family that is zero throughout is compared absolutely
        share = difference / scale if scale > 0 else difference
        if worst_name is None or share > worst:
            worst, worst_name = share, name
    if worst_name is None:
        raise BenchError("the two parameter sets share no name")
    return 100 * worst, worst_name, missing, extra
