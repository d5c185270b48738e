"""Join the fingers of an extracted netlist back into multi-finger MOS devices.

Magic writes every gate stripe as its own device, so a drawn 80-finger pair becomes 80
instances and a whole-IP transient runs several times slower than the schematic. Fingers
that share gate, bulk, drain and source nets, model, length and finger width are one device
with ng fingers, as the drawn PCell is. The joined netlist is not the same circuit as the
one Magic writes: the kit's sg13_lv models set the outer fringe capacitance as
cfrw = 2e-16 / ng (1e-16 / ng for the PMOS), so a joined device carries the outer fringe
of one finger, where every finger as its own device carries its own. With every finger its
own device the tank carries more capacitance and code 0 at 0.9 V falls below 2.6 GHz at the
slow corners; the whole-IP figures of the README and the datasheet hold for the joined
netlists. Junction areas and perimeters are summed per net, so a finger drawn the
other way round adds its source area to the merged device's drain where the nets say so.
Coupling capacitors below a floor (0.1 fF in the Makefile) are dropped, because the bank's
dummy plates and crossings give hundreds of them among 75 nets and fill the matrix; they
hold under 1% of the block's extracted capacitance. Every other line is kept as it is.
"""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def engineering(number, unit):
    for suffix, scale in (("u", 1e-6), ("p", 1e-12), ("n", 1e-9), ("m", 1e-3)):
        if unit == suffix:
            return f"{number / scale:.6g}{suffix}"
    raise NetlistError(f"no unit {unit!r}")


def parse_device(line):
    tokens = line.split()
    if len(tokens) < 6 or tokens[5] not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = tokens[:6]
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"unexpected token {token!r} in: {line.strip()}")
        key, text = token.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise NetlistError(f"device {name} has no {key}: {line.strip()}")
    if params.get("ng", "1") not in ("1", "1.0"):
        raise NetlistError(f"device {name} already has ng={params['ng']}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "params": params}


def prune(lines, least):
    """Drop capacitors below least farad; return the lines, the count and the fraction dropped."""
    kept, dropped, total, small = [], 0, 0.0, 0.0
    for line in lines:
        tokens = line.split()
        if line[:1] in "Cc" and len(tokens) >= 4:
            farad = value(tokens[3])
            total += farad
            if farad < least:
                dropped += 1
                small += farad
                continue
        kept.append(line)
    return kept, dropped, (small / total if total else 0.0)


def merge(lines):
    """Return the netlist lines with parallel fingers joined, and the device counts."""
    groups = {}
    order = []
    out = []
    for line in lines:
        device = parse_device(line) if line[:1] in "Xx" else None
        if device is None:
            out.append(line)
            continue
        params = device["params"]
        channel = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["gate"], device["bulk"], channel,
               value(params["l"]), value(params["w"]))
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append(device)

    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        drain, source = first["drain"], first["source"]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for finger in fingers:
            p = finger["params"]
            area[finger["drain"]] += value(p["ad"])
            perimeter[finger["drain"]] += value(p["pd"])
            area[finger["source"]] += value(p["as"])
            perimeter[finger["source"]] += value(p["ps"])
        if drain == source:
            area[drain] /= 2
            perimeter[drain] /= 2
            area_drain = area_source = area[drain]
            perimeter_drain = perimeter_source = perimeter[drain]
        else:
            area_drain, area_source = area[drain], area[source]
            perimeter_drain, perimeter_source = perimeter[drain], perimeter[source]

        count = len(fingers)
        params = dict(first["params"])
        params["w"] = engineering(value(params["w"]) * count, "u")
        params["ng"] = str(count)
        params["ad"] = engineering(area_drain, "p")
        params["as"] = engineering(area_source, "p")
        params["pd"] = engineering(perimeter_drain, "u")
        params["ps"] = engineering(perimeter_source, "u")
        text = " ".join(f"{key}={params[key]}" for key in params)
        merged.append(f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} "
                      f"{first['model']} {text}\n")
    fingers = sum(len(group) for group in groups.values())
    return merged, fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="flat netlist written by signoff extract")
    parser.add_argument("--output", required=True)
    parser.add_argument("--least", default="0", help="smallest capacitor kept, such as 0.1f")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
    except OSError as error:
        sys.exit(f"fingers: {error}")
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"fingers: {args.netlist} holds no .subckt")
    try:
        lines, dropped, fraction = prune(lines, value(args.least))
        merged, fingers, devices = merge(lines)
    except NetlistError as error:
        sys.exit(f"fingers: {args.netlist}: {error}")

    with open(args.output, "w") as handle:
        handle.write(f"* generated by nartune.fingers from {args.netlist}: "
                     f"{fingers} fingers joined into {devices} devices, {dropped} capacitors "
                     f"under {args.least} dropped ({100 * fraction:.2f}% of the capacitance)\n")
        handle.writelines(merged)
    print(f"wrote {args.output}: {fingers} fingers in {devices} devices, "
          f"{dropped} capacitors dropped ({100 * fraction:.2f}%)")


if __name__ == "__main__":
    main()
