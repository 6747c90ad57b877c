"""Device lines of the project's netlists and the junction-area rule that every device follows."""

import re

# one fin's source or drain is a fin pitch wide and half a contacted gate pitch long
FIN_PITCH = 27e-9
GATE_PITCH = 54e-9
AREA_PER_FIN = FIN_PITCH * GATE_PITCH / 2
PERIMETER_PER_FIN = 2 * (FIN_PITCH + GATE_PITCH / 2)

JUNCTION_KEYS = ("asej", "adej", "psej", "pdej")

_PARAMETER = re.compile(r"\b([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.I)


class NetlistError(ValueError):
    pass


def junction(nfin):
    """asej, adej, psej and pdej (m², m) of a device of `nfin` fins."""
    if nfin <= 0:
        raise NetlistError(f"a device needs at least one fin, not {nfin}")
    area = nfin * AREA_PER_FIN
    perimeter = nfin * PERIMETER_PER_FIN
    return {"asej": area, "adej": area, "psej": perimeter, "pdej": perimeter}


def devices(text):
    """(name, parameters) of every FinFET instance, continuation lines joined, comments dropped."""
    found = []
    for line in text.split("\n"):
        body = line.split("$")[0].rstrip()
        if body[:1] in "nN" and body.strip():
            found.append([body])
        elif body.startswith("+") and found and found[-1] is not None:
            found[-1].append(body[1:])
        else:
            if found and found[-1] is not None:
                found.append(None)
    result = []
    for parts in filter(None, found):
        words = " ".join(parts)
        parameters = {key.lower(): value for key, value in _PARAMETER.findall(words)}
        result.append((words.split()[0], parameters))
    return result


def check_junctions(text, tolerance=1e-4):
    """Names of the devices whose junction areas break the rule, with the reason."""
    faults = []
    for name, parameters in devices(text):
        try:
            nfin = float(parameters["nfin"])
            expected = junction(nfin)
        except (KeyError, ValueError, NetlistError):
            faults.append(f"{name}: no valid nfin")
            continue
        for key in JUNCTION_KEYS:
            if key not in parameters:
                faults.append(f"{name}: {key} missing")
                continue
            try:
                value = float(parameters[key])
            except ValueError:
                faults.append(f"{name}: {key}={parameters[key]} is not a number")
                continue
            if abs(value - expected[key]) > tolerance * expected[key]:
                faults.append(f"{name}: {key}={value:.4g}, the rule gives {expected[key]:.4g} for {nfin:g} fins")
    return faults
