# ============================================================================
# merge_fingers.py  --  one instance per device in the extracted pump
# ============================================================================
"""Merge the parallel fingers of Magic's flat extraction into instances with m.

Magic gives every finger its own transistor.  Fingers with the same model,
size and terminals (source and drain either way round) become one instance
with m equal to their count.  Magic hands a whole node's diffusion, taps and
poly included, to one transistor or spreads it evenly, so its junction areas
are replaced by the schematic's own estimate for the finger (a 0.29 um strip
each side).  pre_layout=0 turns off the model's estimate of the fringe
capacitance that the extraction now holds.  A transistor whose four
terminals are one net is a shorted dummy and is left out, as are capacitors
to nodes that no device reaches.  The subcircuit's ports are put in the
schematic's order.
"""
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
STRIP = 0.29e-6

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def number(text):
    """Read a SPICE number such as 0.5u, 95f or 1e-12."""
    lowered = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lowered.endswith(suffix):
            try:
                return float(lowered[: -len(suffix)]) * SUFFIX[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise NetlistError(f"not a number: {text}") from None


def logical_lines(text):
    """Join continuation lines; drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line without a line before it")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def schematic_ports(text, cell):
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            return fields[2:]
    raise NetlistError(f"no .subckt {cell} in the schematic")


def parse_mos(fields):
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{name}: parameter without a value: {field}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{name}: no {key}")
    return name, drain, gate, source, bulk, model, params


def merge(extracted, ports, cell):
    """Return the merged netlist text of `cell` with the given port order."""
    lines = logical_lines(extracted)
    header = [i for i, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(header) != 1:
        raise NetlistError(f"expected one .subckt {cell}, found {len(header)}")
    start = header[0]
    end = next((i for i in range(start, len(lines))
                if lines[i].split()[0].lower() == ".ends"), None)
    if end is None:
        raise NetlistError(f".subckt {cell} has no .ends")

    nets = set()
    capacitors = []
    groups = OrderedDict()
    others = []
    dropped = 0
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields[0][0] in "Xx" and len(fields) >= 6 and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model, params = parse_mos(fields)
            nets.update((drain, gate, source, bulk))
            if drain == gate == source == bulk:
                dropped += 1
                continue
            count = number(params.pop("m", "1"))
            key = (model, gate, bulk, frozenset((drain, source)),
                   number(params["w"]), number(params["l"]))
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source,
                               "params": params, "count": 0}
            groups[key]["count"] += count
        elif fields[0][0] in "Cc":
            capacitors.append(fields)
        else:
            positional = [field for field in fields if "=" not in field]
            nets.update(positional[1:-1])
            others.append(line)

    # a node that only capacitors reach (Magic's rppd bodies) leaves the DC
    # matrix singular, so its capacitors are left out
    floating = 0
    for fields in capacitors:
        if fields[1] in nets and fields[2] in nets or "0" in fields[1:3]:
            others.append(" ".join(fields))
        else:
            floating += 1

    missing = [port for port in ports if port not in nets]
    if missing:
        raise NetlistError("ports not found in the extraction: " + " ".join(missing))
    if not groups:
        raise NetlistError(f"no transistor in {cell}")

    out = [f"* {cell}, extracted by Magic, parallel fingers merged",
           f"* {len(groups)} transistors from "
           f"{sum(int(g['count']) for g in groups.values())} fingers, "
           f"{dropped} shorted dummies and {floating} capacitors to floating "
           "nodes left out",
           f".subckt {cell} " + " ".join(ports)]
    for (model, gate, bulk, _, width, _), group in groups.items():
        count = group["count"]
        params = OrderedDict((k, v) for k, v in group["params"].items()
                             if k not in JUNCTION and k != "pre_layout")
        area = f"{width * STRIP:.4g}"
        perimeter = f"{2 * (width + STRIP):.4g}"
        params.update(ad=area, **{"as": area}, pd=perimeter, ps=perimeter)
        params["pre_layout"] = "0"
        if count != 1:
            params["m"] = f"{count:g}"
        text = " ".join(f"{k}={v}" for k, v in params.items())
        out.append(f"{group['name']} {group['drain']} {gate} {group['source']} "
                   f"{bulk} {model} {text}")
    out.extend(others)
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: merge_fingers.py CELL EXTRACTED SCHEMATIC OUT")
    cell, extracted_path, schematic_path, out_path = argv[1:]
    try:
        with open(extracted_path) as handle:
            extracted = handle.read()
        with open(schematic_path) as handle:
            ports = schematic_ports(handle.read(), cell)
        text = merge(extracted, ports, cell)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(out_path, "w") as handle:
        handle.write(text)
    print(text.splitlines()[1].lstrip("* "))


if __name__ == "__main__":
    main(sys.argv)
