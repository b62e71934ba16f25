# ================================================================================================
# sampler_quad_netlist.py: the extracted quad's simulation netlist, fingers merged
# ================================================================================================
"""Magic's flat extraction of the quad (cells/sampler_quad_ext.tcl) to the netlist the benches
simulate: parallel fingers of one device merged into one instance of m fingers, net names made
plain, capacitors under 1 aF left out, and the kit's pre-layout estimate turned off. The kit's
mismatch scales with 1 / sqrt(m w l), so the merged device draws with the spread of its
fingers' mean. The labelled core nets of sampler i (the one on clock ck0, ck90, ck180, ck270 for
i = 0 to 3) are named rp<i>, rn<i>, dip<i>, din<i>, tail<i>, and their wiring is printed."""

SMALLEST = 1e-18                     # capacitors under 1 aF are left out

import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
CLOCKS = ("ck0", "ck90", "ck180", "ck270")
CORE = ("rp", "rn", "dip", "din", "tail")


def number(text):
    """A SPICE value with its scale letter, in SI units."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    return float(m.group(1)) * scale[m.group(2).lower()[:1]]


def plain(net):
    """Magic's hierarchical names (sampler_0/m1_n2974_641#) as plain SPICE names; values stay."""
    if re.fullmatch(r"[-+0-9.eE]+[a-zA-Z]*", net):
        return net
    return net.replace("/", "_").replace(".", "_").replace("#", "").replace("-", "n")


def sampler_names(mos):
    """Magic's instance prefix of each sampler (sampler_2_) to its index by clock: the tail
    device's gate is the sampler's clock and one of its terminals the labelled tail."""
    index = {}
    for fields in mos:
        d, g, s = fields[1:4]
        if g in CLOCKS:
            for t in (d, s):
                m = re.fullmatch(r"(\w+_)tail", t)
                if m:
                    index[m.group(1)] = CLOCKS.index(g)
    return {prefix + net: f"{net}{i}" for prefix, i in index.items() for net in CORE}


def wiring(rest):
    """Each core net's capacitance to everything, and rp to rn, of every sampler, in fF."""
    total, pair = {}, {}
    for line in rest:
        fields = line.split()
        if fields[0][0] not in "Cc":
            continue
        a, b, value = fields[1], fields[2], number(fields[3]) * 1e15
        for n in (a, b):
            total[n] = total.get(n, 0.0) + value
        pair[frozenset((a, b))] = pair.get(frozenset((a, b)), 0.0) + value
    for i in range(4):
        nets = [f"{net}{i}" for net in CORE[:4]]
        if not any(n in total for n in nets):
            print(f"sampler {i}: no labelled core nets found")
            continue
        print(f"sampler {i} wiring, fF: " + ", ".join(f"{n} {total.get(n, 0.0):.2f}" for n in nets)
              + f", rp{i} to rn{i} {pair.get(frozenset((f'rp{i}', f'rn{i}')), 0.0):.2f}")


def merge(lines):
    """Fingers in parallel (same gate, bulk, model, length, finger width and source/drain pair)
    become one instance of m fingers with their mean junction areas and perimeters. A finger
    drawn the other way round brings its source area to the drain's side. One device of ng
    fingers would not do: the models give it about a fifth less drain capacitance than the same
    fingers drawn apart, where m gives exactly theirs."""
    groups = OrderedDict()
    for fields in lines:
        name, d, g, s, b, model = fields[:6]
        p = {k: v for k, v in (x.split("=") for x in fields[6:])}
        key = (model, p["l"], p["w"], g, b) + tuple(sorted((d, s)))
        if key in groups and (d, s) != groups[key]["ds"]:
            p["as"], p["ad"], p["ps"], p["pd"] = p["ad"], p["as"], p["pd"], p["ps"]
        group = groups.setdefault(key, {"name": name, "ds": (d, s), "g": g, "b": b,
                                        "model": model, "l": p["l"], "wf": number(p["w"]),
                                        "n": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0})
        group["n"] += 1
        for k in ("as", "ad", "ps", "pd"):
            group[k] += number(p[k])
    out = []
    for group in groups.values():
        d, s = group["ds"]
        n = group["n"]
        out.append(f"{group['name']} {d} {group['g']} {s} {group['b']} {group['model']} "
                   f"w={group['wf'] * 1e6:.4g}u l={group['l']} m={n} "
                   f"as={group['as'] / n * 1e12:.5g}p ad={group['ad'] / n * 1e12:.5g}p "
                   f"ps={group['ps'] / n * 1e6:.5g}u pd={group['pd'] / n * 1e6:.5g}u pre_layout=0")
    return out


def main(source, target):
    text = open(source).read().replace("\n+", " ")
    head, mos, rest = [], [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].startswith(".subckt") or fields[0].startswith(".ends"):
            (head if fields[0].startswith(".subckt") else rest).append(line)
            continue
        fields = [fields[0]] + [plain(f) if "=" not in f else f for f in fields[1:]]
        if len(fields) > 5 and fields[5] in MOS:
            mos.append(fields)
        elif fields[0][0] in "Cc" and number(fields[3]) < SMALLEST:
            continue
        else:
            rest.append(" ".join(fields))
    # Pieces that meet only capacitors (two at each sampler's bias resistor) get 1 Pohm to vss, so
    # that the operating point has a DC path for them.
    ports = set(head[0].split()[2:])
    touched = {n for fields in mos for n in fields[1:5]}
    capacitors = set()
    for line in rest:
        fields = line.split()
        if fields[0][0] in "Cc":
            capacitors.update(fields[1:3])
        elif fields[0][0] in "XxRr":
            touched.update(x for x in fields[1:] if "=" not in x)
    floating = sorted(capacitors - touched - ports)
    rest[-1:-1] = [f"Rfloat{k} {net} vss 1e15" for k, net in enumerate(floating)]

    names = sampler_names(mos)
    mos = [[f[0]] + [names.get(x, x) for x in f[1:]] for f in mos]
    rest = [" ".join([f.split()[0]] + [names.get(x, x) for x in f.split()[1:]]) for f in rest]
    devices = merge(mos)
    with open(target, "w") as f:
        f.write("* sampler_quad: extracted by Magic, written by cells/sampler_quad_netlist.py\n")
        f.write(" ".join([".subckt", "sampler_quad"] + head[0].split()[2:]) + "\n")
        f.write("\n".join(devices) + "\n")
        f.write("\n".join(rest) + "\n")
    print(f"{target}: {len(mos)} MOS fingers as {len(devices)} devices, "
          f"{len(floating)} floating pieces")
    wiring(rest)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
