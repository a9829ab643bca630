# ----------------------------------------------------------------------------
# merge.py   Parallel transistors of an extracted netlist as one
# ----------------------------------------------------------------------------
"""python3 layout/merge.py EXTRACTED OUT

Magic extracts every finger of a drawn array as a transistor of its own, so the arrays of pump_p
(721 fingers for 87 schematic devices) cost five times the CPU of the schematic in every bench.
Fingers with the same model, gate, bulk, width and length between the same two nets are written as
one transistor with mult = m = N, as the schematic writes its arrays (the kit's mismatch divides by
the square root of mult), and their diffusion areas and perimeters averaged, so the totals stay.
Capacitors, resistors and MIM capacitors are kept as they are."""

import sys
from collections import OrderedDict
from pathlib import Path

AREAS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_params(words, where):
    params = OrderedDict()
    for w in words:
        if "=" not in w:
            raise NetlistError(f"{where}: '{w}' is not name=value")
        k, v = w.split("=", 1)
        params[k.lower()] = v
    return params


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


def value(text, where):
    """A SPICE number with its scale suffix (1.5k, 2meg, 0.3u)."""
    t = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if t.endswith(suffix):
            t, scale = t[:-len(suffix)], SCALE[suffix]
            break
    else:
        scale = 1.0
    try:
        return float(t) * scale
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is not a number") from None


def is_fet(model):
    return "fet" in model and "__" in model


def merge(text):
    """Returns the netlist with parallel transistors merged, and the counts before and after."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in an extracted netlist")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups = OrderedDict()
    out = []
    before = 0
    for n, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0][0] in "Xx":
            out.append(line)
            continue
        model = next((w for w in words[1:] if "=" not in w and w.startswith("sky130_")), None)
        if model is None:
            raise NetlistError(f"line {n}: instance with no kit model")
        if not is_fet(model):
            out.append(line)
            continue
        k = words.index(model)
        if k != 5:
            raise NetlistError(f"line {n}: a transistor needs drain, gate, source and bulk")
        d, g, s, b = words[1:5]
        params = parse_params(words[6:], f"line {n}")
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"line {n}: no {key}")
        if "m" in params or "mult" in params:
            raise NetlistError(f"line {n}: already multiplied")
        before += 1
        rest = tuple((p, v) for p, v in params.items() if p not in AREAS)
        key = (model, g, b, tuple(sorted((d, s))), rest)
        if key not in groups:
            groups[key] = {"name": words[0], "d": d, "s": s, "params": params, "areas": []}
            out.append(key)
        ad, as_, pd, ps = (value(params.get(a, "0"), f"line {n}") for a in AREAS)
        if d != groups[key]["d"]:
            ad, as_, pd, ps = as_, ad, ps, pd
        groups[key]["areas"].append([ad, as_, pd, ps])
    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        grp = groups[item]
        model, g, b = item[0], item[1], item[2]
        count = len(grp["areas"])
        mean = [sum(col) / count for col in zip(*grp["areas"])]
        d, s = grp["d"], grp["s"]
        # source on the bulk's net where one side is on it, as the schematic writes it
        if d == b and s != b:
            d, s = s, d
            mean = [mean[1], mean[0], mean[3], mean[2]]
        params = OrderedDict(grp["params"])
        for a, v in zip(AREAS, mean):
            if a in params:
                params[a] = f"{v:.6g}"
        words = [grp["name"], d, g, s, b, model]
        words += [f"{p}={v}" for p, v in params.items()]
        words += [f"mult={count}", f"m={count}"]
        text_out.append(" ".join(words))
    return "\n".join(text_out) + "\n", before, len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    src, dst = Path(argv[1]), Path(argv[2])
    try:
        text, before, after = merge(src.read_text())
    except (OSError, NetlistError) as exc:
        print(f"merge: {src}: {exc}", file=sys.stderr)
        return 1
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(f"* {src.name} with parallel transistors merged by layout/merge.py\n" + text)
    print(f"merge: {src} -> {dst}: {before} transistors as {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
