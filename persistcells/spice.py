"""A small SPICE reader for the project's own netlists: subcircuits, their ports, devices and
instances, with .include followed relative to the including file. Names keep their case; SPICE
compares them without it, so lookups go through `key()`."""
import os


class SpiceError(Exception):
    """A netlist that cannot be read."""


# The kit's MOS models the project draws, and their channel type.
KIT_DEVICES = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


def key(name):
    return name.lower()


class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.devices = []    # (name, [d, g, s, b], model, {param: value})
        self.instances = []  # (name, [nets], subckt name)
        self.passives = []   # (name, [a, b], value), read only where asked

    def nets(self):
        """Every net of the subcircuit, ports first, then in the order they appear."""
        out, seen = [], set()
        groups = [self.ports] + [nets for _, nets, *_ in self.devices + self.instances + self.passives]
        for net in (n for group in groups for n in group):
            if key(net) not in seen:
                seen.add(key(net))
                out.append(net)
        return out


def logical_lines(path):
    """Lines with comments dropped and '+' continuations joined; .include read in place."""
    try:
        with open(path, encoding="utf-8") as f:
            raw = f.read().splitlines()
    except OSError as e:
        raise SpiceError(f"cannot read {path}: {e.strerror}") from e
    lines = []
    for line in raw:
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SpiceError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        elif line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            lines += logical_lines(os.path.join(os.path.dirname(path), target))
        else:
            lines.append(line.strip())
    return lines


def read(path, passives=False):
    """{key(name): Subckt} of every subcircuit in the file and its includes. Capacitors and
    resistors are an error unless PASSIVES asks for them (an extracted netlist's wiring)."""
    subckts, current = {}, None
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise SpiceError(f"{path}: .subckt {words[1]} inside {current.name}")
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w])
        elif head == ".ends":
            if current is None:
                raise SpiceError(f"{path}: .ends with no .subckt")
            subckts[key(current.name)] = current
            current = None
        elif current is None:
            continue
        elif head[0] in "mx" and len(words) >= 6 and words[5] in KIT_DEVICES:
            # A kit MOS, written as the kit's own netlists write it (X..., a subcircuit in its
            # ngspice models) or as a plain M device.
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            current.devices.append((words[0], words[1:5], words[5], params))
        elif head[0] == "m":
            raise SpiceError(f"{path}: device with no kit MOS model: {line}")
        elif head[0] == "x":
            nets = [w for w in words[1:] if "=" not in w]
            current.instances.append((words[0], nets[:-1], nets[-1]))
        elif passives and head[0] in "cr" and len(words) >= 4:
            current.passives.append((words[0], words[1:3], words[3]))
        else:
            raise SpiceError(f"{path}: unread line in {current.name}: {line}")
    if current is not None:
        raise SpiceError(f"{path}: .subckt {current.name} has no .ends")
    return subckts


def connections(subckts, top, path):
    """(part name, {part port key: top net}) of the instance at `path` ("xsec.xa") under `top`."""
    cell = subckts.get(key(top))
    if cell is None:
        raise SpiceError(f"no subcircuit {top}")
    net_of = {key(p): p for p in cell.ports}
    for inst in path.split("."):
        found = [i for i in cell.instances if key(i[0]) == key(inst)]
        if not found:
            raise SpiceError(f"{top}: no instance {path}")
        name, nets, sub = found[0]
        part = subckts.get(key(sub))
        if part is None:
            raise SpiceError(f"{top}: instance {path} of unknown subcircuit {sub}")
        if len(part.ports) != len(nets):
            raise SpiceError(f"{top}: instance {path} has {len(nets)} nets for {len(part.ports)} ports")
        # A net inside the parent is either one of its ports (mapped up) or its own local net.
        net_of = {key(p): net_of.get(key(n), n) for p, n in zip(part.ports, nets)}
        cell = part
    return cell.name, net_of
