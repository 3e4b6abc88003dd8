"""Merges the parallel MOS fingers of an extracted netlist into multi-finger devices.

Magic writes each finger of a drawn device as a MOS of its own, so the extracted core holds
about ten times the devices of its schematic and every transient bench runs at twice the cost.
Fingers with the same model, length, width, gate, bulk and pair of source and drain nets are
one device, written as the schematic writes it: w the sum, ng the count, and the junction
areas and perimeters summed on each side. Capacitors, resistors and MIMs pass unchanged.

Given the schematic, a merged device takes the name of the one schematic MOS with its model,
gate, bulk, pair of source and drain nets, length and width (within 1%), so that a bench can
probe it by the name it has in the schematic. Dummies and any device with no such single match
keep Magic's name.

Magic extracts the body of each resistor segment as a net of its own that only capacitors
reach, and signoff ties each such net to ground through 1e15 ohm (the kit's resistor models
carry the body's own capacitance). With --fold each such net is folded away by the star-mesh
transform, which leaves the capacitance between the remaining nets as it was at every
frequency. The transform writes a capacitor between every pair of a folded net's neighbours,
and the capacitors under 1 aF are then dropped, 0.05 fF in all in the load capacitors.

With --join a resistor drawn as segments in series is one resistor of the summed length, as LVS
merges it, since each segment's instance of the kit's resistor model adds nodes of its own, and
the extracted blocks' 190 segments made every equation of the transients about 80% dearer. Each
inner joint's capacitors are shared between the two ends in proportion to the resistance on
either side. The inner contacts' resistance is lost, 0.5% of a 40-segment rhigh.

    python scripts/merge_fingers.py build/extracted/hipxo_cload.spice build/extracted/hipxo_cload_merged.spice cells/hipxo_cload.sp --fold --join
"""

import re
import sys
from collections import OrderedDict, defaultdict
from pathlib import Path

from hipxo.extracted import logical_lines, spice_number, subcircuit

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rhigh", "rppd", "rsil"}
SMALLEST_FOLDED = 1e-18


def number(value):
    return f"{value:.6g}"


def merge(lines):
    """Element lines with the MOS fingers merged; other lines in their order."""
    out, groups = [], OrderedDict()
    for line in lines:
        words = line.split()
        if not (words[0].lower().startswith("x") and len(words) > 5 and words[5].lower() in MOS):
            out.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            values[key.lower()] = value
        for key in ("w", "l", "as", "ad", "ps", "pd"):
            if key not in values:
                raise SystemExit(f"error: {words[0]} has no {key}=")
        if spice_number(values.get("ng", "1")) != 1:
            raise SystemExit(f"error: {words[0]} already has ng={values['ng']}")
        flipped = source < drain
        if flipped:
            drain, source = source, drain
            values["as"], values["ad"] = values["ad"], values["as"]
            values["ps"], values["pd"] = values["pd"], values["ps"]
        width = spice_number(values["w"])
        key = (model.lower(), drain, gate, source, bulk, values["l"], round(width * 1e9))
        group = groups.setdefault(key, {"name": words[0], "ng": 0, "w": 0.0, "as": 0.0, "ad": 0.0,
                                        "ps": 0.0, "pd": 0.0, "rest": values})
        group["ng"] += 1
        group["w"] += width
        for side in ("as", "ad", "ps", "pd"):
            group[side] += spice_number(values[side])
        out.append(key)

    merged, seen = [], set()
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        if item in seen:
            continue
        seen.add(item)
        group = groups[item]
        model, drain, gate, source, bulk, length, _ = item
        extra = " ".join(f"{k}={v}" for k, v in group["rest"].items()
                         if k not in ("w", "l", "ng", "as", "ad", "ps", "pd"))
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={number(group['w'])} "
                      f"l={length} ng={group['ng']} as={number(group['as'])} ad={number(group['ad'])} "
                      f"ps={number(group['ps'])} pd={number(group['pd'])} {extra}".rstrip())
    return merged


def signature(words):
    """Model, gate, bulk, source and drain as a set, length and width of a MOS line, or None."""
    if not (words[0].lower().startswith("x") and len(words) > 5 and words[5].lower() in MOS):
        return None
    values = dict(word.lower().partition("=")[::2] for word in words[6:])
    width = spice_number(values["w"])
    drain, gate, source, bulk = (net.lower() for net in words[1:5])
    return (words[5].lower(), gate, bulk, frozenset((drain, source)), spice_number(values["l"])), width


def rename(merged, schematic):
    """The merged lines, each MOS under the name of its single match in the schematic's lines."""
    candidates = {}
    for line in schematic:
        found = signature(line.split())
        if found:
            candidates.setdefault(found[0], []).append((line.split()[0], found[1]))
    magic_names = {line.split()[0].lower() for line in merged}
    named, used = [], set()
    for line in merged:
        words = line.split()
        found = signature(words)
        if found:
            key, width = found
            matches = [name for name, w in candidates.get(key, []) if abs(w - width) <= 0.01 * w]
            if (len(matches) == 1 and matches[0].lower() not in used
                    and matches[0].lower() not in magic_names):
                used.add(matches[0].lower())
                line = " ".join([matches[0]] + words[1:])
        named.append(line)
    return named


def fold_floating(lines):
    """The lines with every net that only capacitors reach folded into the capacitors around it."""
    ports, used, capacitors = set(), set(), []
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name == ".subckt":
            ports.update(word.lower() for word in words[2:])
        elif name.startswith("c") and len(words) == 4:
            capacitors.append((words[1].lower(), words[2].lower(), spice_number(words[3])))
        elif not name.startswith((".", "rfloat")):
            used.update(word.lower() for word in words[1:] if "=" not in word)
    floating = {net for first, second, _ in capacitors for net in (first, second)} - used - ports
    if not floating:
        return lines

    between = defaultdict(lambda: defaultdict(float))
    for first, second, value in capacitors:
        if first != second:
            between[first][second] += value
            between[second][first] += value
    for net in sorted(floating):
        around = between.pop(net, {})
        total = sum(around.values())
        for other in around:
            del between[other][net]
        others = sorted(around)
        for i, first in enumerate(others):
            for second in others[i + 1:]:
                value = around[first] * around[second] / total
                between[first][second] += value
                between[second][first] += value

    kept = []
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith("c") and len(words) == 4 or name.startswith("rfloat"):
            continue
        if name == ".ends":
            count = 0
            for first in sorted(between):
                for second in sorted(between[first]):
                    if first < second and between[first][second] >= SMALLEST_FOLDED:
                        kept.append(f"Cf{count} {first} {second} {between[first][second]:.6g}")
                        count += 1
        kept.append(line)
    return kept


def resistor(words):
    """Ends, bulk, model, width and length of a kit resistor's line, or None."""
    if not (words[0].lower().startswith("x") and len(words) > 4 and words[4].lower() in RESISTORS):
        return None
    values = dict(word.lower().partition("=")[::2] for word in words[5:])
    if set(values) - {"w", "l"}:
        return None
    return (words[1].lower(), words[2].lower(), words[3].lower(), words[4].lower(),
            spice_number(values["w"]), spice_number(values["l"]))


def join_series(lines):
    """The lines with every chain of like resistor segments written as one resistor."""
    ports, terminals, segments = set(), {}, {}
    for index, line in enumerate(lines):
        words = line.split()
        name = words[0].lower()
        if name == ".subckt":
            ports.update(word.lower() for word in words[2:])
            continue
        if name.startswith((".", "rfloat")) or name.startswith("c") and len(words) == 4:
            continue
        found = resistor(words)
        if found:
            segments[index] = found
            nets = found[:2]
        else:
            nets = [word.lower() for word in words[1:] if "=" not in word]
        for net in nets:
            terminals.setdefault(net, []).append(index)

    # an inner joint reaches exactly two segments of one kind and nothing else
    def kind(index):
        first, second, bulk, model, width, _ = segments[index]
        return bulk, model, round(width * 1e9)
    joints = {net for net, users in terminals.items()
              if net not in ports and len(users) == 2 and all(user in segments for user in users)
              and users[0] != users[1] and kind(users[0]) == kind(users[1])}

    chains, seen = [], set()
    for start in segments:
        if start in seen or all(net in joints for net in segments[start][:2]):
            continue
        chain, index = [], start
        end = next(net for net in segments[start][:2] if net not in joints)
        while True:
            seen.add(index)
            first, second = segments[index][:2]
            far = second if first == end else first
            chain.append((index, end, far))
            if far not in joints:
                break
            index = next(user for user in terminals[far] if user != index)
            end = far
        chains.append(chain)

    shares = {}
    replaced = {}
    for chain in chains:
        if len(chain) == 1:
            continue
        total = sum(segments[index][5] for index, _, _ in chain)
        head, tail = chain[0][1], chain[-1][2]
        done = 0.0
        for index, _, far in chain[:-1]:
            done += segments[index][5]
            shares[far] = ((head, 1 - done / total), (tail, done / total))
        first = chain[0][0]
        words = lines[first].split()
        _, _, bulk, model, width, _ = segments[first]
        replaced[first] = f"{words[0]} {head} {tail} {bulk} {model} l={number(total * 1e6)}u w={number(width * 1e6)}u"
        for index, _, _ in chain[1:]:
            replaced[index] = None

    joined = []
    for index, line in enumerate(lines):
        if index in replaced:
            if replaced[index]:
                joined.append(replaced[index])
            continue
        words = line.split()
        if words[0].lower().startswith("c") and len(words) == 4 and words[0].lower() != ".subckt":
            first, second = words[1].lower(), words[2].lower()
            if first in shares or second in shares:
                value = spice_number(words[3])
                ends_first = shares.get(first, ((first, 1.0),))
                ends_second = shares.get(second, ((second, 1.0),))
                count = 0
                for net_first, part_first in ends_first:
                    for net_second, part_second in ends_second:
                        part = value * part_first * part_second
                        if net_first != net_second and part > 0:
                            joined.append(f"{words[0]}_{count} {net_first} {net_second} {part:.6g}")
                            count += 1
                continue
        joined.append(line)
    return joined


def main(argv):
    fold, join = "--fold" in argv[1:], "--join" in argv[1:]
    argv = [word for word in argv if word not in ("--fold", "--join")]
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    lines = logical_lines(source)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"error: {source} holds no subcircuit")
    merged = merge(lines)
    if fold:
        merged = fold_floating(merged)
    if join:
        merged = join_series(merged)
    cell = next(line.split()[1] for line in lines if line.lower().startswith(".subckt"))
    if len(argv) == 4:
        body, _ = subcircuit(argv[3], cell)
        merged = rename(merged, body)
    before = sum(1 for line in lines if re.search(r"\bsg13_lv_[np]mos\b", line))
    after = sum(1 for line in merged if re.search(r"\bsg13_lv_[np]mos\b", line))
    header = (f"* {cell}, extracted by Magic; generated by scripts/merge_fingers.py from "
              f"{source.name}, {before} MOS fingers merged into {after} devices\n")
    target.write_text(header + "\n".join(merged) + "\n")
    print(f"{target}: {before} MOS fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
