import re
import sys
from collections import OrderedDict

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        sys.exit(f"fingers: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def main():
    source, output = sys.argv[1:3]
    with open(source) as handle:
        lines = logical_lines(handle.read())

    # Magic gives each gate of a multi-finger transistor as a device of its own. The fingers
    # of one transistor share all four nets and their length, so they become one device
    # with ng fingers, as the schematic has it; a finger drawn source first is the same one.
    kept = []
    groups = OrderedDict()
    count = 0
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
            kept.append(line)
            continue
        drain, gate, source_net, bulk, model = words[1:6]
        parameters = dict(word.split("=", 1) for word in words[6:])
        if "ng" in parameters or "m" in parameters and value(parameters["m"]) != 1:
            sys.exit(f"fingers: {words[0]} already has ng or m, which this merge does not read")
        channel = tuple(sorted((drain, source_net)))
        key = (model, gate, bulk, channel, parameters["l"])
        groups.setdefault(key, []).append((words[0], drain, source_net, parameters))
        count += 1
        kept.append(key)

    merged = []
    written = set()
    for line in kept:
        if isinstance(line, str):
            merged.append(line)
            continue
        if line in written:
            continue
        written.add(line)
        model, gate, bulk, _, length = line
        fingers = groups[line]
        name, drain, source_net, first = fingers[0]
        totals = dict.fromkeys(SUMMED, 0.0)
        for _, finger_drain, _, parameters in fingers:
            # a finger drawn source first has its drain's junction under as and ps
            swap = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"} if finger_drain != drain else {}
            for key in SUMMED:
                totals[swap.get(key, key)] += value(parameters[key])
        others = " ".join(f"{key}={text}" for key, text in first.items() if key not in SUMMED and key != "l")
        merged.append(f"{name} {drain} {gate} {source_net} {bulk} {model} w={totals['w']:.6g} l={length} "
                      f"ng={len(fingers)} as={totals['as']:.6g} ad={totals['ad']:.6g} ps={totals['ps']:.6g} "
                      f"pd={totals['pd']:.6g} {others}".rstrip())

    with open(output, "w") as handle:
        handle.write(f"* merged by layout/fingers.py from {source}: {count} MOS fingers into {len(groups)} devices\n")
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main()
