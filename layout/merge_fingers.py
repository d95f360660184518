import argparse
import re
import sys
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted"

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
PASSIVE = re.compile(r"(cap_cmim|rppd|rhigh|rsil)$", re.I)
SCALE = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15"}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SUMMED = ("w", "as", "ad", "ps", "pd")
KNOWN = {*SUMMED, "l", "ng", "pre_layout"}


class MergeError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    number, suffix = match.groups()
    return Decimal(number) * Decimal(SCALE[suffix.lower()] if suffix else 1)


def show(number, unit):
    """A value in the unit's scale: u for lengths, p for areas (um2)."""
    scaled = (number / Decimal(SCALE[unit])).normalize()
    return f"{scaled:f}{unit}" if scaled else "0"


def cards(text):
    """(line number, words) of each card, continuation lines joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not joined:
                raise MergeError(f"line {number}: continuation with nothing before it")
            joined[-1][1].extend(line[1:].split())
        else:
            joined.append((number, line.split()))
    return joined


def finger(number, words):
    """(model, l, gate, bulk, drain, source, ng, {summed: value}) of one extracted device."""
    where = f"line {number}"
    if len(words) < 6 or "=" in "".join(words[:6]):
        raise MergeError(f"{where}: a device needs four nodes and a model: {' '.join(words)}")
    drain, gate, source, bulk, model = words[1:6]
    if not MOS.match(model):
        raise MergeError(f"{where}: {words[0]} is a {model}, which has no fingers to merge")
    params = {}
    for word in words[6:]:
        key, _, text = word.partition("=")
        key = key.lower()
        if not text or key not in KNOWN:
            raise MergeError(f"{where}: {words[0]} has '{word}', which cannot be merged")
        params[key] = value(text, where)
    missing = [key for key in (*SUMMED, "l") if key not in params]
    if missing:
        raise MergeError(f"{where}: {words[0]} gives no {', '.join(missing)}")
    if params.get("pre_layout", 0) != 0:
        raise MergeError(f"{where}: {words[0]} is not an extracted device (pre_layout is not 0)")
    ng = params.get("ng", Decimal(1))
    if ng != ng.to_integral_value() or ng < 1:
        raise MergeError(f"{where}: {words[0]} has ng={ng}")
    return model, params["l"], gate, bulk, drain, source, int(ng), {key: params[key] for key in SUMMED}


def passive(words):
    """Whether a card is a kit capacitor or resistor, which has no fingers and is kept as it is."""
    model = next((words[i - 1] for i, word in enumerate(words) if "=" in word), words[-1])
    return bool(PASSIVE.match(model))


def merge(text, pre_layout=1):
    """The netlist with fingers merged; also (fingers, devices, dummies dropped, capacitors).

    Magic writes every device with the kit's pre_layout=0, which leaves the gate's overlap and
    outer fringe to an extractor that supplies them; Magic extracts nothing inside a device, so
    the merged devices keep the kit's whole model, pre_layout=1, unless told otherwise.
    """
    lines, fingers, capacitors = [], [], 0
    for number, words in cards(text):
        card = " ".join(words)
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            lines.append(card)
        elif words[0][0] in "cC":
            if len(words) != 4:
                raise MergeError(f"line {number}: a capacitor needs two nodes and a value: {card}")
            value(words[3], f"line {number}")
            capacitors += 1
            lines.append(card)
        elif words[0][0] in "rR":
            # signoff ties each resistor body's floating node to ground through a huge resistor
            if len(words) != 4:
                raise MergeError(f"line {number}: a resistor needs two nodes and a value: {card}")
            value(words[3], f"line {number}")
            lines.append(card)
        elif words[0][0] in "xX" and passive(words):
            lines.append(card)
        elif words[0][0] in "xX":
            if not fingers:
                lines.append(None)
            fingers.append((words[0], finger(number, words)))
        else:
            raise MergeError(f"line {number}: cannot read '{card}'")
    if not fingers:
        raise MergeError("no devices found")
    if sum(line.lower().startswith(".subckt") for line in lines if line) != 1:
        raise MergeError("fingers are merged within one subcircuit, and this file has not exactly one")
    bulks = {bulk for _, (_, _, _, bulk, *_) in fingers}
    devices, dropped = {}, 0
    for name, (model, length, gate, bulk, drain, source, ng, sizes) in fingers:
        # a shorted dummy on a rail carries nothing; one on a signal node keeps its junctions
        if drain == source == gate and gate in bulks:
            dropped += 1
            continue
        key = (model.lower(), length, gate, bulk, frozenset((drain, source)))
        if key not in devices:
            # the bulk's side is the source; otherwise the first finger sets the orientation
            first = (source, drain) if drain == bulk else (drain, source)
            devices[key] = {"name": name, "model": model, "drain": first[0], "source": first[1], "ng": 0,
                            **{k: Decimal(0) for k in SUMMED}}
        device = devices[key]
        if drain != device["drain"]:
            sizes = {**sizes, "as": sizes["ad"], "ad": sizes["as"], "ps": sizes["pd"], "pd": sizes["ps"]}
        device["ng"] += ng
        for k in SUMMED:
            device[k] += sizes[k]
    body = ["* fingers merged back, one device per gate, bulk and pair of source/drain nets"]
    for (_, length, gate, bulk, _), d in devices.items():
        body.append(f"{d['name']} {d['drain']} {gate} {d['source']} {bulk} {d['model']} w={show(d['w'], 'u')} "
                    f"l={show(length, 'u')} ng={d['ng']} ad={show(d['ad'], 'p')} pd={show(d['pd'], 'u')} "
                    f"as={show(d['as'], 'p')} ps={show(d['ps'], 'u')} pre_layout={pre_layout}")
    at = lines.index(None)
    lines[at:at + 1] = body
    return "\n".join(lines) + "\n", (len(fingers), len(devices), dropped, capacitors)


def main():
    parser = argparse.ArgumentParser(description="Merge an extracted netlist's fingers back into one device each.")
    parser.add_argument("source", nargs="?", default="tripler_core",
                        help="Magic's netlist, or a cell's name for build/extracted/CELL.spice")
    parser.add_argument("merged", nargs="?", help="default: CELL_merged.spice beside it")
    parser.add_argument("--pre-layout", type=int, choices=(0, 1), default=1,
                        help="the kit model's pre_layout on the merged devices: 1, its whole capacitance "
                             "(default), or 0, as Magic writes it")
    args = parser.parse_args()
    if not args.source.endswith(".spice"):
        args.source = str(EXTRACTED / f"{args.source}.spice")
    if args.merged is None:
        args.merged = args.source.removesuffix(".spice") + "_merged.spice"
    try:
        text, (fingers, devices, dropped, capacitors) = merge(Path(args.source).read_text(), args.pre_layout)
    except (MergeError, OSError) as error:
        sys.exit(f"merge_fingers: {args.source}: {error}")
    Path(args.merged).write_text(text)
    print(f"{fingers} fingers into {devices} devices, {dropped} rail dummies dropped, {capacitors} capacitors kept: {args.merged}")


if __name__ == "__main__":
    main()
