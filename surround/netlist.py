"""SPICE netlists of the drawn cells: the schematic flattened, and Magic's extraction merged."""

import re
from dataclasses import dataclass, field

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZE_TOLERANCE = 0.01


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict = field(default_factory=dict)

    def size(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise NetlistError(f"{self.name} has no {key}")
            return default
        return number(self.params[key])


SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*")


def number(text):
    """A SPICE number with its scale suffix (1.5u, 0.19p, 2.18958n, 3meg)."""
    found = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def cards(text):
    """The cards of a netlist, continuation lines joined, comments and blank lines dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the netlist")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read_subcircuits(text):
    """Subcircuits of a netlist: name -> (ports, cards as word lists)."""
    subcircuits, current = {}, None
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            subcircuits[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(words)
    return subcircuits


def flat_devices(subcircuits, name, prefix="", nets=None):
    """The MOS devices of one subcircuit with its own subcircuits expanded.

    Inner nets and names follow Magic's flat form, so x1/n becomes x1_n and
    device XM1 of instance XA becomes XA_M1.
    """
    if name not in subcircuits:
        raise NetlistError(f"no subcircuit {name}")
    ports, body = subcircuits[name]
    nets = nets or {port: port for port in ports}
    devices = []
    for words in body:
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        terminals = [word for word in words[1:] if "=" not in word]
        model = terminals.pop()
        renamed = [nets.get(net, prefix + net) for net in terminals]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model][0], renamed))
            devices += flat_devices(subcircuits, model, f"{prefix}{words[0]}_", inner)
        elif model in MOS_MODELS and len(renamed) == 4:
            devices.append(Device(prefix + words[0][1:] if prefix else words[0], *renamed, model, params))
        else:
            raise NetlistError(f"{name} holds {words[0]}, a {model}, which is no MOS device of the kit")
    return devices


def same_size(a, b):
    return abs(a - b) <= SIZE_TOLERANCE * max(abs(a), abs(b))


def merge_extracted(extracted_text, schematic_text, cell):
    """Merge Magic's extraction of a cell, one device per finger, into one device per schematic device.

    Fingers whose gate, bulk, model, length and pair of channel nets match one
    schematic device become that device, with its name, its summed width, its
    finger count as ng and the summed junctions Magic measured. Devices with
    every terminal on one net are dummies and are dropped. Magic's capacitors
    are kept as they are. Returns the netlist text and a summary.
    """
    extracted = read_subcircuits(extracted_text)
    if cell not in extracted:
        raise NetlistError(f"the extraction holds no subcircuit {cell}")
    ports, body = extracted[cell]
    schematic = flat_devices(read_subcircuits(schematic_text), cell)

    # sort the extracted cards into fingers, dummies and capacitors
    fingers, capacitors, dummies = [], [], 0
    for words in body:
        letter = words[0][0].upper()
        if letter == "C":
            if len(words) != 4:
                raise NetlistError(f"unread capacitor card: {' '.join(words)}")
            capacitors.append(words)
            continue
        if letter not in "XM" or len(words) < 6 or words[5] not in MOS_MODELS:
            raise NetlistError(f"unread card in the extraction: {' '.join(words)}")
        params = dict(word.split("=", 1) for word in words[6:])
        finger = Device(words[0], *words[1:5], words[5], params)
        if len({net.lower() for net in words[1:5]}) == 1:
            dummies += 1
            continue
        fingers.append(finger)

    # spell each net as the extraction does, so devices and capacitors share their nets
    spelled = {}
    for words in body:
        for net in (words[1:3] if words[0][0].upper() == "C" else words[1:5]):
            spelled.setdefault(net.lower(), net)

    # give each schematic device its fingers
    lines, used = [], set()
    for device in schematic:
        channel = {device.drain.lower(), device.source.lower()}
        length = device.size("l")
        mine = [index for index, finger in enumerate(fingers)
                if index not in used and finger.model == device.model
                and finger.gate.lower() == device.gate.lower() and finger.bulk.lower() == device.bulk.lower()
                and {finger.drain.lower(), finger.source.lower()} == channel
                and same_size(finger.size("l"), length)]
        if not mine:
            raise NetlistError(f"no extracted finger matches {device.name}")
        width = sum(fingers[index].size("w") for index in mine)
        if not same_size(width, device.size("w")):
            raise NetlistError(f"{device.name}: the fingers add up to {width * 1e6:.3f} um "
                               f"against {device.size('w') * 1e6:.3f} um")
        used.update(mine)

        # add up the junctions on the schematic's drain and source
        junction = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for index in mine:
            finger = fingers[index]
            flipped = finger.drain.lower() != device.drain.lower()
            for side, other in (("d", "s"), ("s", "d")):
                taken = other if flipped else side
                junction["a" + side] += finger.size("a" + taken, 0.0)
                junction["p" + side] += finger.size("p" + taken, 0.0)
        nets = " ".join(spelled[net.lower()] for net in (device.drain, device.gate, device.source, device.bulk))
        lines.append(f"{device.name} {nets} {device.model} "
                     f"w={width * 1e6:.6g}u l={length * 1e6:.6g}u ng={len(mine)} "
                     + " ".join(f"{key}={value * (1e12 if key[0] == 'a' else 1e6):.6g}"
                                + ("p" if key[0] == "a" else "u") for key, value in junction.items())
                     + " pre_layout=0")

    # refuse fingers that no schematic device took
    left = [fingers[index].name for index in range(len(fingers)) if index not in used]
    if left:
        raise NetlistError(f"{len(left)} extracted devices match no schematic device: {' '.join(left[:8])}")

    text = "\n".join([f".subckt {cell} {' '.join(ports)}"] + lines + [" ".join(words) for words in capacitors]
                     + [".ends", ""])
    summary = {"devices": len(schematic), "fingers": len(fingers), "dummies": dummies,
               "capacitors": len(capacitors),
               "capacitance_ff": sum(number(words[3]) for words in capacitors) * 1e15}
    return text, summary


DRAWN_CELLS = ("diffusor_array", "input_mirror", "output_mirror")
BLOCKS = DRAWN_CELLS + ("bias_gen",)


def simulated_views(text):
    """Which netlist of each block a run's cells file holds: merged, per finger or schematic."""
    views = {}
    for block in BLOCKS:
        if f".subckt {block} " not in text.lower():
            continue
        if f"* {block}, extracted by the project" in text:
            views[block] = "merged"
        elif f"* {block}, extracted by Magic" in text:
            views[block] = "finger"
        else:
            views[block] = "schematic"
    return views


def view_text(views):
    """A view as the records name it, for example 'extracted diffusor_array, input_mirror; schematic bias_gen'."""
    extracted = [block + (" (one device per finger)" if views[block] == "finger" else "")
                 for block in BLOCKS if views.get(block) in ("merged", "finger")]
    schematic = [block for block in BLOCKS if views.get(block) == "schematic"]
    parts = ([f"extracted {', '.join(extracted)}"] if extracted else []) + (
        [f"schematic {', '.join(schematic)}"] if schematic else [])
    return "; ".join(parts) or "no block of the row"


CHANNEL_AREA_CAP = 87.433e-6    # F/m2, the poly area capacitance of the kit's Magic rules


def counted_channel(cells_text, schematic_text, cell, gate):
    """The channel area under the gates on one net of a cell, and the capacitance in fF that an extraction adds for it.

    The kit's Magic rules count every channel again as poly area over the well
    or substrate, on top of the gate capacitance that the transistor model
    carries. A run that simulated the schematic of the cell adds nothing.
    Returns the view, the area in m2 and the capacitance in fF.
    """
    view = simulated_views(cells_text).get(cell)
    if view is None:
        raise NetlistError(f"the run's cells hold no {cell}")
    devices = flat_devices(read_subcircuits(schematic_text), cell)
    area = sum(device.size("w") * device.size("l") for device in devices if device.gate.lower() == gate.lower())
    if area <= 0:
        raise NetlistError(f"{cell} has no gate on {gate}")
    return view, area, (0.0 if view == "schematic" else CHANNEL_AREA_CAP * area * 1e15)
