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
        sys.exit(f"reduce: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def eliminate_floating(lines):
    """Kron-reduce the capacitance of every floating net onto the nets around it."""
    floating = {line.split()[1] for line in lines if line.startswith("Rfloat")}
    capacitance = {}
    kept = []
    for line in lines:
        words = line.split()
        if line.startswith("Rfloat"):
            continue
        if words and words[0].upper().startswith("C") and len(words) == 4:
            pair = tuple(sorted(words[1:3]))
            capacitance[pair] = capacitance.get(pair, 0.0) + value(words[3])
            continue
        if floating.intersection(words[1:]):
            sys.exit(f"reduce: {words[0]} has a terminal on a floating net")
        kept.append(line)

    # A floating net holds no charge of its own, so its star of capacitors is exactly a mesh
    # between its neighbours, each pair getting Ca Cb / (sum of the star).
    for net in sorted(floating):
        star = {}
        for pair in [pair for pair in capacitance if net in pair]:
            other = pair[0] if pair[1] == net else pair[1]
            if other != net:
                star[other] = star.get(other, 0.0) + capacitance[pair]
            del capacitance[pair]
        total = sum(star.values())
        neighbours = sorted(star)
        for index, first in enumerate(neighbours):
            for second in neighbours[index + 1:]:
                pair = (first, second)
                capacitance[pair] = capacitance.get(pair, 0.0) + star[first] * star[second] / total

    end = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    capacitors = [f"C{index} {first} {second} {farads:.6g}" for index, ((first, second), farads)
                  in enumerate(sorted(capacitance.items())) if farads > 0]
    return kept[:end] + capacitors + kept[end:], len(floating)


def main():
    source, output = sys.argv[1:3]
    with open(source) as handle:
        lines = logical_lines(handle.read())
    lines, floating = eliminate_floating(lines)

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
            sys.exit(f"reduce: {words[0]} already has ng or m, which this merge does not read")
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

    # Magic's title line stays first, since it names the netlist as an extraction
    title, body = merged[0], merged[1:]
    with open(output, "w") as handle:
        handle.write(title + "\n")
        handle.write(f"* reduced by layout/reduce.py from {source}: {count} MOS fingers merged into {len(groups)} "
                     f"devices, {floating} floating nets folded into the capacitance between their neighbours\n")
        handle.write("\n".join(body) + "\n")


if __name__ == "__main__":
    main()
