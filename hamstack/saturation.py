import math
import re
from dataclasses import dataclass
from pathlib import Path

from hamstack import MeasureError

# The swing reference's MOS devices by their gate and their two channel nets, inside
# hs_tail. An extraction may give a finger either way round, so drain and source are a set.
REFERENCE_DEVICES = {
    "MI1": ("vset", {"nad", "nat"}),
    "MI2": ("vref", {"nao", "nat"}),
    "ML1": ("nad", {"nad", "vcc"}),
    "ML2": ("nad", {"nao", "vcc"}),
    "MF": ("nao", {"npg", "vref"}),
    "MP1": ("npg", {"npg", "vcc"}),
    "MP2": ("npg", {"npd", "vcc"}),
}
PORTS = {"vcc"}

POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s*$")
KIND = re.compile(r"^(\S+): A simulator independent device")
MOS_KIND = "PSP103VA"


@dataclass(frozen=True)
class Margin:
    value: float
    name: str
    device: str
    point: str


def local_net(net, scope):
    if net.startswith(scope + "."):
        return net[len(scope) + 1:]
    return net


def reference_devices(devices, scope):
    """{instance path: schematic name} of the reference's MOS devices under scope."""
    found = {}
    for device in devices:
        if not device.name.startswith(scope + "."):
            continue
        gate = local_net(device.gate, scope)
        channel = {local_net(device.drain, scope), local_net(device.source, scope)}
        for name, (want_gate, want_channel) in REFERENCE_DEVICES.items():
            if gate == want_gate and channel == want_channel:
                found[device.name] = name
    missing = sorted(set(REFERENCE_DEVICES) - set(found.values()))
    if missing:
        raise MeasureError(f"no MOS device under {scope} has the nets of {', '.join(missing)}")
    return found


def read_show(path):
    """[(point, {instance path: {parameter: value}})] from ngspice's show output, one block a point."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error
    points = []
    names = []
    kind = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        match = POINT.match(line.strip())
        header = KIND.match(line.strip())
        if match:
            points.append((f"{match.group(1)} {match.group(2)}", {}))
            names = []
            kind = None
        elif header:
            kind = header.group(1)
            names = []
        elif not words or kind != MOS_KIND:
            # the other OSDI devices (the kit's r3_cmc resistors) have no such parameters
            continue
        elif not points:
            raise MeasureError(f"{path}: line {number} comes before the first point")
        elif words[0] == "device":
            # show cuts each name to 21 characters; the instance path ends at its last full dot
            names = []
            for word in words[1:]:
                if not word.startswith("n.") or word.count(".") < 2:
                    raise MeasureError(f"{path}: line {number} names a device as {word!r}")
                names.append(word[2:].rsplit(".", 1)[0])
        elif words[0] == "model":
            continue
        else:
            if len(words) != len(names) + 1:
                raise MeasureError(f"{path}: line {number} gives {len(words) - 1} values for {len(names)} devices")
            for name, text in zip(names, words[1:]):
                try:
                    value = float(text)
                except ValueError:
                    raise MeasureError(f"{path}: line {number} gives {words[0]} of {name} as {text!r}") from None
                if not math.isfinite(value):
                    raise MeasureError(f"{path}: line {number} gives {words[0]} of {name} as {text}")
                values = points[-1][1].setdefault(name, {})
                if words[0] in values:
                    raise MeasureError(f"{path}: line {number} gives {words[0]} of {name} twice in one point")
                values[words[0]] = value
    if not points:
        raise MeasureError(f"{path}: no operating point")
    return points


def reference_margin(devices, points, scope, count):
    """Least |vds| - vdss of the reference's devices over every point, with where it falls."""
    found = reference_devices(devices, scope)
    if len(points) != count:
        raise MeasureError(f"the show output holds {len(points)} operating points, not {count}")
    least = None
    for point, table in points:
        for device, name in found.items():
            values = table.get(device)
            if values is None or "vds" not in values or "vdss" not in values:
                raise MeasureError(f"point {point} gives no vds and vdss for {device} ({name})")
            margin = abs(values["vds"]) - values["vdss"]
            if least is None or margin < least.value:
                least = Margin(margin, name, device, point)
    return least
