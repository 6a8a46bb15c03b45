import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "assemblies")
LOOPS = os.path.join(ROOT, "bench", "parts", "sespa_loops.spice")
LEAVES = os.path.join(ROOT, "bench", "parts", "sespa_leaves.spice")
TOP = os.path.join(ROOT, "spice", "sespa.spice")
CORE = os.path.join(ROOT, "spice", "sespa_core.spice")

# wiring estimates that the assemblies carry and the product netlists do not:
# the drawn core's, in the leaf assembly, and the one between the leaves
WIRES = {"sespa_core_wires", "sespa_top_wires"}
AC_GROUND_MAX = 1e-17

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12}


def value(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                         text.lower())
    if not match:
        raise ValueError(f"'{text}' is not a value")
    return float(match[1]) * SUFFIX.get(match[2], 1)


class Element:
    def __init__(self, words):
        self.name = words[0].lower()
        self.kind = self.name[0]
        if self.kind == "x":
            plain = [word.lower() for word in words[1:] if "=" not in word]
            self.nodes, self.cell = plain[:-1], plain[-1]
            self.settings = sorted(word.lower() for word in words[1:] if "=" in word)
        elif self.kind in "rcvi":
            self.nodes = [word.lower() for word in words[1:3]]
            self.cell = None
            self.settings = [word.lower() for word in words[3:]]
        else:
            raise ValueError(f"{words[0]}: no rule for this kind of element")

    def dc(self):
        words = self.settings
        if "dc" in words:
            return value(words[words.index("dc") + 1])
        if words and re.match(r"[\d.+-]", words[0]):
            return value(words[0])
        return 0.0

    def ac(self):
        words = self.settings
        return value(words[words.index("ac") + 1]) if "ac" in words else 0.0


def subcircuits(path):
    """Ports and elements of every .subckt in a SPICE file."""
    with open(path) as handle:
        text = handle.read()
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise ValueError(f"{path}: '{line}' stands outside any subcircuit")
        else:
            found[current][1].append(Element(words))
    return found


def without_probes(ports, elements):
    """Short the 0 V sources, drop idle current sources and ac-ground capacitors."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    kept = []
    for element in elements:
        if element.kind == "v" and element.dc() == 0 and element.ac() == 0:
            first, second = (root(node) for node in element.nodes)
            parent[first] = second
        elif element.kind == "i" and element.dc() == 0 and element.ac() == 0:
            continue
        elif element.kind == "c" and value(element.settings[0]) <= AC_GROUND_MAX:
            continue
        else:
            kept.append(element)
    members = {}
    for node in list(parent) + [node for element in kept for node in element.nodes] + ports:
        members.setdefault(root(node), set()).add(node)
    for element in kept:
        element.nodes = [root(node) for node in element.nodes]
    return {key: "/".join(sorted(names)) for key, names in members.items()}, members, kept


def differences(product, assembly, cells=None):
    """What keeps an assembly, less its probes, from equalling the product subcircuit."""
    cells = cells or {}
    product_ports, product_elements = product
    product_elements = [element for element in product_elements if element.cell not in WIRES]
    shown, members, assembly_elements = without_probes(*assembly)
    assembly_elements = [element for element in assembly_elements if element.cell not in WIRES]

    found = []
    named = {element.name: element for element in assembly_elements}
    extra = sorted(set(named) - {element.name for element in product_elements})
    if extra:
        found.append(f"not in the product: {', '.join(extra)}")

    forward, backward = {}, {}
    for element in product_elements:
        other = named.get(element.name)
        if other is None:
            found.append(f"{element.name}: missing")
            continue
        if (other.kind, cells.get(other.cell, other.cell), other.settings) != \
                (element.kind, element.cell, element.settings):
            found.append(f"{element.name}: {other.cell or ' '.join(other.settings)} "
                         f"where the product has {element.cell or ' '.join(element.settings)}")
        if len(other.nodes) != len(element.nodes):
            found.append(f"{element.name}: {len(other.nodes)} nodes, the product has "
                         f"{len(element.nodes)}")
            continue
        for pin, (mine, theirs) in enumerate(zip(other.nodes, element.nodes), 1):
            if forward.setdefault(mine, theirs) != theirs or \
                    backward.setdefault(theirs, mine) != mine:
                found.append(f"{element.name} pin {pin}: {shown[mine]} where the "
                             f"product has {theirs}")

    for port in product_ports:
        mine = backward.get(port)
        if mine is None:
            found.append(f"port {port} of the product is on nothing here")
        elif port not in members[mine]:
            found.append(f"port {port} of the product is {shown[mine]} here")
    return found


def test_loops_equal_the_top_level():
    product = subcircuits(TOP)["sespa"]
    assert differences(product, subcircuits(LOOPS)["sespa_loops"]) == []


def test_leaves_equal_the_core():
    product = subcircuits(CORE)["sespa_core"]
    assert differences(product, subcircuits(LEAVES)["sespa_core_leaves"]) == []


def test_top_around_the_leaves_equals_the_top_level():
    product = subcircuits(TOP)["sespa"]
    assembly = subcircuits(LEAVES)["sespa_loops_leaves"]
    assert differences(product, assembly, {"sespa_core_leaves": "sespa_core"}) == []


def test_core_without_wiring_is_compared_too():
    ports, elements = subcircuits(CORE)["sespa_core"]
    drawn = (ports, [element for element in elements if element.cell not in WIRES])
    assert len(drawn[1]) == 4
    assert differences(drawn, subcircuits(LEAVES)["sespa_core_leaves"]) == []


def test_crossed_booster_outputs_are_found():
    product = subcircuits(CORE)["sespa_core"]
    assembly = subcircuits(os.path.join(CASES, "crossed_outputs.spice"))["sespa_core_leaves"]
    found = differences(product, assembly)
    assert found
    assert all(line.startswith("xboostp") for line in found), found


def test_probe_left_live_is_found():
    product = subcircuits(TOP)["sespa"]
    ports, elements = subcircuits(LOOPS)["sespa_loops"]
    for element in elements:
        if element.name == "vdmp":
            element.settings = ["dc", "1m", "ac", "0"]
    assert differences(product, (ports, elements))


def test_missing_instance_is_found():
    product = subcircuits(TOP)["sespa"]
    ports, elements = subcircuits(LOOPS)["sespa_loops"]
    kept = [element for element in elements if element.name != "xbias"]
    assert differences(product, (ports, kept))[0] == "xbias: missing"


def test_top_level_holds_no_ideal_element():
    ports, elements = subcircuits(TOP)["sespa"]
    assert elements
    assert all(element.kind == "x" for element in elements), \
        [element.name for element in elements if element.kind != "x"]


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt broken a b\nc1 a b 3O0f\n.ends\n")
    with pytest.raises(ValueError):
        without_probes(*subcircuits(str(path))["broken"])
