"""Switch test of SESPA (design review R3, R4).

Netlists design/sespa_gain.sch and design/sespa_phases.sch with xschem, as
the Makefile does (so the kit's junction areas are filled in), then

* sweeps the node of every distinct transmission-gate size of sespa_gain from
  0 V to vdd and holds its on-resistance to the budget of the switch's
  function (tests/cases/switch_ron.sp), and
* drives sespa_phases through 100 Ohm with 0.5 ns edges, loaded by sespa_gain
  and the CMFB switches, and checks that p1e falls at least 0.5 ns before p1
  (and p1x) and that p1 falls at least 1 ns before phi2's 50 % rise at the pin
  (tests/cases/phase_timing.sp),

at tt (1.8 V, 27 C) and ss_cold (ss, 1.71 V, -40 C). The Ron and timing
figures are printed to the terminal whatever pytest's capture setting.
"""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
XSCHEMRC = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "xschem", "xschemrc")
CELLS = ["sespa_gain", "sespa_phases"]

# corner name -> (.lib section, temperature in C, vdd in V)
CORNERS = {"tt": ("tt", 27, 1.8), "ss_cold": ("ss", -40, 1.71)}

# on-resistance budget of each switch function, Ohm (SESPA architecture, Switching and capacitors)
BUDGETS = {
    "output reset": 85.0,          # gm R <= 0.3 with gm ~ 3.5 mS
    "bottom-plate short": 200.0,   # inside the loop
    "x1 cx switch": 200.0,         # inside the loop
    "input sampling": 1000.0,      # tau = Ron * 2 pF well under 9.7 ns
    "summing-node reset": 1000.0,
}

NS = 1e-9
EARLY_TO_LATE_MIN = 0.5 * NS   # p1e falls at least this long before p1
LATE_TO_PHI2_MIN = 1.0 * NS    # p1 falls at least this long before phi2 rises at the pin
EDGE_MAX = 0.6 * NS            # 10-90 % edge of each switch phase ("about 0.5 ns or less")
NGSPICE_TIMEOUT = 300


def _run(cmd, cwd, what):
    try:
        done = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True,
                              timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        pytest.fail(f"{what}: '{cmd[0]}' is not installed")
    return done


@pytest.fixture(scope="session")
def workdir():
    path = Path(tempfile.mkdtemp(prefix="sespa_switches_"))
    yield path
    if os.environ.get("SESPA_KEEP"):
        print(f"\nswitch test folder kept: {path}")
    else:
        shutil.rmtree(path, ignore_errors=True)


@pytest.fixture(scope="session")
def netlists(workdir):
    """Netlist the schematics with xschem, as the Makefile does."""
    sch = ROOT / "design"
    out = workdir / "netlist"
    out.mkdir()
    for cell in CELLS:
        if not (sch / f"{cell}.sch").is_file():
            pytest.fail(f"{sch / cell}.sch is missing")
    Path(os.path.expanduser("~/.xschem")).mkdir(exist_ok=True)
    paths = {}
    for cell in CELLS:
        done = _run(["xschem", "-n", "-s", "-q", "-x", "--tcl",
                     "set undo_type memory; set top_is_subckt 1", "--rcfile", XSCHEMRC,
                     "-o", str(out), f"{cell}.sch"], sch, "xschem")
        netlist = out / f"{cell}.spice"
        if done.returncode != 0 or not netlist.is_file():
            pytest.fail(f"xschem could not netlist {cell} (exit {done.returncode}):\n"
                        f"{done.stdout}\n{done.stderr}")
        paths[cell] = netlist
    return paths


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip():
            lines.append(raw.strip())
    return lines


def parse_fets(netlist):
    """Return the FETs of a netlist: name, nets (d g s b), model, parameter text."""
    fets = []
    for line in _logical_lines(Path(netlist).read_text()):
        if not line[0] in "Xx":
            continue
        tokens = re.findall(r"\S+?='[^']*'|\S+", line)
        model = tokens[5] if len(tokens) > 5 else ""
        if "fet" not in model:
            continue
        fets.append({"name": tokens[0], "nets": tokens[1:5], "model": model,
                     "params": " ".join(tokens[6:])})
    return fets


def _size(params):
    values = dict(re.findall(r"(\w+)=([^\s']+)(?=\s|$)", params))
    return values["W"], values["L"], values["nf"]


def switch_function(gate, ends):
    if gate == "p1e":
        return "summing-node reset"
    if gate == "p1" and "vcm" in ends:
        return "output reset"
    if gate in ("p1", "p1x") and ends & {"vinp", "vinn"}:
        return "input sampling"
    if gate in ("p2", "p2x"):
        return "bottom-plate short"
    if gate == "g1":
        return "x1 cx switch"
    return None


def transmission_gates(netlist):
    """Pair each nfet with the pfet across the same two nodes; name each pair's function."""
    fets = parse_fets(netlist)
    nmos = [f for f in fets if "nfet" in f["model"]]
    pmos = [f for f in fets if "pfet" in f["model"]]
    gates = []
    for n in nmos:
        ends = frozenset((n["nets"][0], n["nets"][2]))
        mates = [p for p in pmos if frozenset((p["nets"][0], p["nets"][2])) == ends]
        assert len(mates) == 1, f"{n['name']}: no single pfet across {sorted(ends)}"
        p = mates[0]
        pmos.remove(p)
        gate = n["nets"][1]
        assert p["nets"][1] == gate + "b", \
            f"{n['name']}/{p['name']}: gates {gate} and {p['nets'][1]} are not a phase pair"
        assert n["model"].endswith("nfet_01v8_lvt") and p["model"].endswith("pfet_01v8_lvt"), \
            f"{n['name']}/{p['name']}: every transmission gate is nfet_01v8_lvt + pfet_01v8_lvt"
        function = switch_function(gate, ends)
        assert function, f"{n['name']}/{p['name']}: no known function for gate {gate} across {sorted(ends)}"
        gates.append({"names": (n["name"], p["name"]), "function": function,
                      "nmos": n, "pmos": p})
    assert not pmos, f"pfets in no transmission gate: {[p['name'] for p in pmos]}"
    return gates


def size_classes(gates):
    """Group the gates by size; each class is held to its tightest budget."""
    classes = {}
    for tg in gates:
        key = (tg["nmos"]["model"], _size(tg["nmos"]["params"]),
               tg["pmos"]["model"], _size(tg["pmos"]["params"]))
        entry = classes.setdefault(key, {"key": key, "gates": [], "functions": set(),
                                         "nmos": tg["nmos"], "pmos": tg["pmos"]})
        entry["gates"].append(tg)
        entry["functions"].add(tg["function"])
    result = list(classes.values())
    for entry in result:
        entry["budget"] = min(BUDGETS[f] for f in entry["functions"])
    return sorted(result, key=lambda e: e["budget"])


def _fill(template, values):
    text = (CASES / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    assert not left, f"{template}: unfilled {left}"
    return text


def run_ngspice(deck_text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = _run(["ngspice", "-b", deck.name], folder, "ngspice")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    assert done.returncode == 0, f"ngspice failed on {deck} (exit {done.returncode}):\n{log[-3000:]}"
    assert done.stdout.strip(), f"ngspice printed nothing for {deck}"
    assert f"{name} done" in done.stdout, f"ngspice did not finish {deck}:\n{log[-3000:]}"
    return done.stdout


def _corner_values(corner):
    section, temp, vdd = CORNERS[corner]
    return {"LIB": LIB, "CORNER": section, "TEMP": temp, "VDD": vdd}


_ron_cache = {}
_timing_cache = {}


def ron_results(corner, netlists, workdir):
    if corner in _ron_cache:
        return _ron_cache[corner]
    classes = size_classes(transmission_gates(netlists["sespa_gain"]))
    assert classes, "sespa_gain has no transmission gate"
    lines, lets, vecs = [], [], []
    for k, entry in enumerate(classes):
        n, p = entry["nmos"], entry["pmos"]
        where = ", ".join(sorted(entry["functions"]))
        lines.append(f"* class {k}: {where} ({len(entry['gates'])} gates)")
        lines.append(f"vsw{k} a{k} x dc 1m")
        lines.append(f"XMN{k} a{k} vdd x vss {n['model']} {n['params']}")
        lines.append(f"XMP{k} a{k} vss x vdd {p['model']} {p['params']}")
        lets.append(f"let r{k} = 1m/abs(i(vsw{k}))")
        vecs.append(f"r{k}")
    values = _corner_values(corner)
    values.update(SWITCHES="\n".join(lines), LETS="\n".join(lets), VECS=" ".join(vecs))
    folder = workdir / f"ron_{corner}"
    run_ngspice(_fill("switch_ron.sp", values), folder, "switch_ron")
    table = folder / "ron.txt"
    assert table.is_file(), "ngspice wrote no ron.txt"
    rows = [line.split() for line in table.read_text().splitlines()]
    header, data = rows[0], [[float(v) for v in row] for row in rows[1:] if row]
    assert len(data) > 100, f"the sweep has only {len(data)} points"
    sweep = [row[0] for row in data]
    vdd = values["VDD"]
    assert sweep[0] <= 1e-3 and sweep[-1] >= vdd - 6e-3, \
        f"sweep covers {sweep[0]} V to {sweep[-1]} V, not 0 V to {vdd} V"
    results = []
    for k, entry in enumerate(classes):
        column = header.index(f"r{k}")
        ron = [row[column] for row in data]
        worst = max(range(len(ron)), key=lambda i: ron[i])

        def at(volts):
            return ron[min(range(len(sweep)), key=lambda i: abs(sweep[i] - volts))]

        results.append({"entry": entry, "max": ron[worst], "v_max": sweep[worst],
                        "at_0v85": at(0.85), "at_0v9": at(0.9), "at_vdd": ron[-1],
                        "at_0v": ron[0]})
    _ron_cache[corner] = results
    return results


def _size_text(fet):
    w, l, nf = _size(fet["params"])
    return f"{w}/{l} nf={nf}"


@pytest.mark.parametrize("corner", list(CORNERS))
def test_switch_ron(corner, netlists, workdir, capsys):
    results = ron_results(corner, netlists, workdir)
    section, temp, vdd = CORNERS[corner]
    report = [f"\nswitch Ron, {corner} ({section}, {vdd} V, {temp} C), node swept 0 V to {vdd} V:",
              f"  {'function':42s} {'gates':>5s} {'nfet W/L':>16s} {'pfet W/L':>16s} "
              f"{'budget':>7s} {'Ron max':>8s} {'at V':>6s} {'@0.85V':>7s} {'@0.9V':>7s}"]
    failures = []
    for res in results:
        entry = res["entry"]
        functions = ", ".join(sorted(entry["functions"]))
        report.append(f"  {functions:42s} {len(entry['gates']):5d} {_size_text(entry['nmos']):>16s} "
                      f"{_size_text(entry['pmos']):>16s} {entry['budget']:7.0f} {res['max']:8.1f} "
                      f"{res['v_max']:6.3f} {res['at_0v85']:7.1f} {res['at_0v9']:7.1f}")
        if not res["max"] <= entry["budget"]:
            failures.append(f"{functions}: Ron {res['max']:.1f} Ohm at {res['v_max']:.3f} V "
                            f"over the budget of {entry['budget']:.0f} Ohm")
    with capsys.disabled():
        print("\n".join(report))
    assert not failures, f"{corner}: " + "; ".join(failures)


def timing_results(corner, netlists, workdir):
    if corner in _timing_cache:
        return _timing_cache[corner]
    values = _corner_values(corner)
    vdd = values["VDD"]
    values.update(HALF=vdd / 2, LO=round(0.1 * vdd, 4), HI=round(0.9 * vdd, 4),
                  NETLISTS="\n".join(f".include {netlists[c]}" for c in CELLS))
    stdout = run_ngspice(_fill("phase_timing.sp", values), workdir / f"timing_{corner}",
                         "phase_timing")
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", stdout, re.M):
        found[name.lower()] = float(value)
    wanted = re.findall(r"^meas tran (\w+)", (CASES / "phase_timing.sp").read_text(), re.M)
    missing = [name for name in wanted if name not in found]
    assert not missing, f"{corner}: measures found no event: {missing}"
    _timing_cache[corner] = found
    return found


@pytest.mark.parametrize("corner", list(CORNERS))
def test_phase_timing(corner, netlists, workdir, capsys):
    t = timing_results(corner, netlists, workdir)
    section, temp, vdd = CORNERS[corner]
    early = max(t["p1e_fall"], t["p1eb_rise"])
    late = [t["p1_fall"], t["p1b_rise"], t["p1x_fall"], t["p1xb_rise"]]
    p2_on = min(t["p2_rise"], t["p2b_fall"], t["p2x_rise"], t["p2xb_fall"])
    p2_off = max(t["p2_fall"], t["p2b_rise"], t["p2x_fall"], t["p2xb_rise"])
    p1_on = min(t["p1e_rise"], t["p1eb_fall"], t["p1_rise"], t["p1b_fall"],
                t["p1x_rise"], t["p1xb_fall"])
    figures = {
        "p1e after phi1 (50 %)": early - t["phi1_fall"],
        "p1 after phi1 (50 %)": max(late) - t["phi1_fall"],
        "p1 after p1e (>= 0.5 ns)": min(late) - early,
        "phi2 after p1 (>= 1 ns)": t["phi2_rise"] - max(late),
        "p2 on after p1 off": p2_on - max(late),
        "p1e, p1 on after p2 off": p1_on - p2_off,
    }
    edges = {name[:-5]: t[name] for name in t if name.endswith("_edge")}
    report = [f"\nphase timing, {corner} ({section}, {vdd} V, {temp} C), clocks through 100 Ohm, 0.5 ns edges:"]
    report += [f"  {name:28s} {value / NS:7.3f} ns" for name, value in figures.items()]
    report.append("  10-90 % edges, ns: " + ", ".join(f"{k} {v / NS:.3f}" for k, v in sorted(edges.items())))
    with capsys.disabled():
        print("\n".join(report))
    assert min(late) - early >= EARLY_TO_LATE_MIN, \
        f"{corner}: p1 falls only {(min(late) - early) / NS:.3f} ns after p1e"
    assert t["phi2_rise"] - max(late) >= LATE_TO_PHI2_MIN, \
        f"{corner}: p1 falls only {(t['phi2_rise'] - max(late)) / NS:.3f} ns before phi2 rises"
    assert p2_on - max(late) > 0.5 * NS, f"{corner}: p2 turns on while p1 is on"
    assert p1_on - p2_off > 0.5 * NS, f"{corner}: p1e or p1 turns on while p2 is on"
    slow = {k: v for k, v in edges.items() if v > EDGE_MAX}
    assert not slow, f"{corner}: edges over {EDGE_MAX / NS} ns: {slow}"
    assert t["g1_level"] < 0.1 * vdd and t["g1b_level"] > 0.9 * vdd, \
        f"{corner}: g1/g1b wrong with gain4 high ({t['g1_level']}, {t['g1b_level']})"
