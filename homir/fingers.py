import re
from pathlib import Path

# An extracted MOS finger as Magic writes it: four nodes, the model, then sizes only.
_FINGER = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\w*)\s+(.*)$", re.IGNORECASE)
_SIZES = {"ad", "as", "pd", "ps", "w", "l"}
_JUNCTIONS = ("ad", "as", "pd", "ps")


def merged(text):
    """The netlist with the parallel fingers of one size in each subcircuit as one instance with m.

    Fingers merge only where drain, gate, source, body, model, w and l are all the same.
    Junction area and perimeter enter the device equations linearly, so the merged
    instance takes their mean. Its currents and charges are those of the fingers.
    """
    out, groups = [], None
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            out.append(line)
            groups = {}
            continue
        if lowered.startswith(".ends"):
            out += [_instance(key, fingers) for key, fingers in (groups or {}).items()]
            out.append(line)
            groups = None
            continue

        match = _FINGER.match(line.strip())
        if groups is not None and match:
            sizes = dict(re.findall(r"(\w+)=(\S+)", match.group(7)))
            if set(sizes) == _SIZES and len(match.group(7).split()) == len(_SIZES):
                key = (match.group(2, 3, 4, 5), match.group(6), sizes["w"], sizes["l"])
                groups.setdefault(key, []).append((match.group(1), sizes))
                continue
        out.append(line)
    return "\n".join(out) + "\n"


def _instance(key, fingers):
    nodes, model, width, length = key
    name = fingers[0][0]
    if len(fingers) == 1:
        sizes = fingers[0][1]
        return f"{name} {' '.join(nodes)} {model} " + " ".join(f"{k}={sizes[k]}" for k in ("ad", "pd", "as", "ps", "w", "l"))
    count = len(fingers)
    mean = {k: sum(float(sizes[k]) for _, sizes in fingers) / count for k in _JUNCTIONS}
    junctions = " ".join(f"{k}={mean[k]:.9g}" for k in ("ad", "pd", "as", "ps"))
    return f"{name} {' '.join(nodes)} {model} {junctions} w={width} l={length} m={count}"


def merge_file(source, target, header):
    """Write the merged netlist, or the netlist unchanged where the header draws mismatch.

    Each finger draws its own mismatch, so fingers merge only with the kit's mismatch off.
    """
    text = Path(source).read_text()
    if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", Path(header).read_text(), re.MULTILINE):
        Path(target).write_text(text)
        return False
    Path(target).write_text(merged(text))
    return True
