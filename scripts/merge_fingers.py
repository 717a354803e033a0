import re
import sys
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+0-9.eE]+)(meg|[fpnumkg])?$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps", "nf")


class MergeError(Exception):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise MergeError(f"not a number: {text}")
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def merge(lines):
    """The netlist lines with parallel MOS fingers joined.

    Magic writes each finger as its own device. Fingers with the same model,
    length, gate, bulk and pair of channel nets are summed in w, ad, as, pd and
    ps, with nf counting them, so the kit's models still bin on one finger.
    A dummy whose four terminals are one net carries nothing and is dropped.
    """
    kept, groups, order = [], {}, []
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "Xx" and "fet" in line):
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if "l" not in params or "w" not in params:
            raise MergeError(f"{name} has no w or l")
        if drain == gate == source == bulk:
            continue
        if "nf" not in params:
            params["nf"] = "1"
        key = (model, params["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source,
                           "sums": {p: 0.0 for p in SUMMED}}
            order.append(key)
            kept.append(key)
        group = groups[key]
        # A finger drawn the other way round has its drain where the first has its source.
        flipped = drain != group["drain"]
        for p in SUMMED:
            source_side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(p, p) if flipped else p
            group["sums"][p] += value(params.get(source_side, "0"))
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        group, (model, length, gate, bulk, _) = groups[item], item
        sums = group["sums"]
        out.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                   f"w={sums['w']:.6g} ad={sums['ad']:.6g} as={sums['as']:.6g} "
                   f"pd={sums['pd']:.6g} ps={sums['ps']:.6g} l={length} nf={round(sums['nf'])}")
    return out, len(order)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = Path(argv[1]), Path(argv[2])
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError(f"{source} holds no subcircuit")
    if any(line.startswith("+") for line in lines):
        raise MergeError(f"{source} has continuation lines, which this script does not read")
    merged, devices = merge(lines)
    if devices == 0 and not any(line[:1] in "XxRrCc" for line in lines):
        raise MergeError(f"{source} holds no device")
    header = [merged[0], "* parallel fingers merged by scripts/merge_fingers.py (generated, not edited)"]
    target.write_text("\n".join(header + merged[1:]) + "\n")
    before = sum(1 for line in lines if line[:1] in "Xx" and "fet" in line)
    print(f"{source}: {before} transistors, {devices} after merging fingers, into {target}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MergeError as error:
        raise SystemExit(f"merge_fingers: {error}")
