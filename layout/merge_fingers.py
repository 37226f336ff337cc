#!/usr/bin/env python3
# ------------------------------------------------------------------
# merge_fingers.py  extracted integ1 with one MOS a PCell
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


def value(text, line):
    match = NUMBER.match(text)
    if not match:
        sys.exit(f"merge_fingers.py: unreadable value {text!r} in: {line}")
    return float(match.group(1)) * SCALE[match.group(2)]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.exists():
        sys.exit(f"merge_fingers.py: {source} is missing")

    header, footer, others, groups = [], [], [], {}
    inside = False
    for raw in source.read_text().splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt"):
            inside = True
            header.append(raw)
            continue
        if line.lower().startswith(".ends"):
            inside = False
            footer.append(raw)
            continue
        if not inside or not line.startswith("X"):
            (others if inside else header).append(raw)
            continue
        fields = line.split()
        if "sg13_lv_nmos" not in fields and "sg13_lv_pmos" not in fields:
            # shorted dummy capacitors carry no charge
            if "cap_cmim" in fields and fields[1] == fields[2]:
                continue
            others.append(raw)
            continue

        # finger: name drain gate source bulk model key=value ...
        name, drain, gate, source_net, bulk, model = fields[:6]
        params = dict(item.split("=", 1) for item in fields[6:])
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in params:
                sys.exit(f"merge_fingers.py: {key} missing in: {line}")
        if drain == gate == source_net:
            continue
        flip = drain > source_net
        if flip:
            drain, source_net = source_net, drain
        extra = " ".join(f"{k}={v}" for k, v in params.items() if k not in ("w", "l", "ad", "as", "pd", "ps"))
        key = (model, drain, gate, source_net, bulk, params["l"], extra)
        group = groups.setdefault(key, {"name": name, "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                                        "ng": 0})
        group["w"] += value(params["w"], line)
        group["ad"] += value(params["as" if flip else "ad"], line)
        group["as"] += value(params["ad" if flip else "as"], line)
        group["pd"] += value(params["ps" if flip else "pd"], line)
        group["ps"] += value(params["pd" if flip else "ps"], line)
        group["ng"] += 1

    if not groups:
        sys.exit(f"merge_fingers.py: no MOS device in {source}")
    if len(header) < 1 or not footer:
        sys.exit(f"merge_fingers.py: no subcircuit in {source}")

    lines = header[:]
    lines[0:0] = ["* fingers of each PCell merged into one device (ng) by layout/merge_fingers.py"]
    for (model, drain, gate, source_net, bulk, length, extra), group in groups.items():
        lines.append(f"{group['name']} {drain} {gate} {source_net} {bulk} {model} w={group['w'] * 1e6:.4g}u "
                     f"l={length} ng={group['ng']} ad={group['ad'] * 1e12:.5g}p as={group['as'] * 1e12:.5g}p "
                     f"pd={group['pd'] * 1e6:.5g}u ps={group['ps'] * 1e6:.5g}u {extra}".rstrip())
    lines += others + footer
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    print(f"merge_fingers.py: {sum(g['ng'] for g in groups.values())} fingers into {len(groups)} devices")


if __name__ == "__main__":
    main()
