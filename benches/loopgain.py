"""Phase margin of a vq_bias loop, opened inside the loop's own leaf cell.

The gates that the loop's amplifier output drives inside the loop move to a new port, and
the loop gain comes from Middlebrook's voltage and current injection at that break. vq_bias
is copied with the broken leaf in place of the original, so the operating point is the
closed loop's own and both sides keep their real loading.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from visorq.ngspice import SUPPLIES, SimulationError, run
from visorq.stability import LoopError, loop_figures, read_sweep

PARENT = "vq_bias"
BREAK = "LOOP_IN"

# The check is the regulated drop at the operating point, within 25 % of its target,
# so that a loop found in its dead state fails rather than reporting a margin.
LOOPS = {
    "swing": {
        "cell": "vq_swingloop",
        "output": "VBL",
        "gate": "VBL",
        "drain": "REPT",
        "check": ("replica_drop", "v(vdd) - v(xdut.xswing.rep)", 0.6, 1.0),
    },
    "trim": {
        "cell": "vq_trimref",
        "output": "TGATE",
        "gate": "TGATE",
        "drain": "RT",
        "check": ("trim_drop", "v(xdut.xtrim.rt) - v(vrefn)", 0.225, 0.375),
    },
    # opened at the replicas' gates: the Miller capacitor bridges the amplifier's
    # output stage, so VBPA to the replicas is the one wire that all of the loop crosses
    "gain": {
        "cell": "vq_gainloop",
        "output": "VBPA",
        "gate": "VBPA",
        "drain": ("DA", "DB"),
        "check": ("replica_drop", "v(vdd) - v(xdut.xgain.da)", 0.15, 0.45),
    },
    # opened at the feedback input's gate, which sits on the mirror diode's side
    "vcmx": {
        "cell": "vq_vcmx",
        "output": "VCMX",
        "gate": "VCMX",
        "drain": "XA",
        "check": ("vcmx_error", "v(vcmx) - v(xdut.cmref)", -0.01, 0.01),
    },
}

# column of fifteen slices on the bias lines
LATCH_TAIL_UNITS = 15 * 28
TRIM_UNITS = 15 * 15
BUCKETS = 30
WIRE = "1p"


class BenchError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def cell_body(text, cell):
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", line + " ")]
    if len(starts) != 1:
        raise BenchError(f"{len(starts)} definitions of {cell} in the netlist")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if re.match(r"(?i)\.ends\b", lines[end].strip()):
            return lines[start], lines[start + 1:end]
        if re.match(r"(?i)\.subckt\b", lines[end].strip()):
            break
    raise BenchError(f"no .ends after .subckt {cell}")


def split_instance(line):
    words = line.split()
    nodes = []
    for word in words[1:]:
        if "=" in word:
            break
        nodes.append(word)
    return words[0], nodes[:-1], nodes[-1], words[1 + len(nodes):]


def broken_cell(text, loop):
    cell = loop["cell"]
    header, body = cell_body(text, cell)
    ports = header.split()[2:]
    if any(port.upper() == BREAK for port in ports):
        raise BenchError(f"{cell} already has a port {BREAK}")
    gate, output = loop["gate"].upper(), loop["output"].upper()
    drains = loop["drain"] if isinstance(loop["drain"], tuple) else (loop["drain"],)
    drains = {drain.upper() for drain in drains}

    moved, nets, lines = [], set(), []
    for line in body:
        if not line.strip() or line.lstrip().startswith("*") or line.lstrip()[0] not in "xX":
            lines.append(line)
            continue
        name, nodes, model, rest = split_instance(line)
        nets.update(node.upper() for node in nodes)
        is_mos = re.search(r"(?i)mos", model) and len(nodes) == 4
        if is_mos and nodes[1].upper() == gate and drains & {nodes[0].upper(), nodes[2].upper()}:
            nodes = [nodes[0], BREAK, *nodes[2:]]
            moved.append(name)
        lines.append(" ".join([name, *nodes, model, *rest]))

    if output not in nets:
        raise BenchError(f"net {output} not found in {cell}")
    if not moved:
        raise BenchError(f"no device of {cell} has its gate on {gate} and its drain on {' or '.join(sorted(drains))}")
    extra = [BREAK] + ([output] if output not in (port.upper() for port in ports) else [])
    name = f"{cell}_{loop['key']}_break"
    text = "\n".join([f".subckt {name} {' '.join(ports + extra)}", *lines, f".ends {name}", ""])
    return name, extra, moved, text


def broken_parent(text, loop, leaf_name, leaf_extra):
    """vq_bias with the broken leaf in place; the break and the loop output become new ports."""
    header, body = cell_body(text, PARENT)
    ports = header.split()[2:]
    leaf_ports = [port.upper() for port in cell_body(text, loop["cell"])[0].split()[2:]]
    output = loop["output"].upper()
    outer = {BREAK: f"{BREAK}_{loop['key']}".upper(), output: f"{output}_{loop['key']}".upper()}

    lines, found = [], []
    for line in body:
        if line.strip() and line.lstrip()[0] in "xX":
            name, nodes, model, rest = split_instance(line)
            if model.lower() == loop["cell"].lower():
                found.append(name)
                line = " ".join([name, *nodes, *(outer[net] for net in leaf_extra), leaf_name, *rest])
                if output in leaf_ports:
                    # the output is a port of the leaf: bring its net out through 0 V
                    lines.append(f"vloop_{loop['key']} {nodes[leaf_ports.index(output)]} {outer[output]} 0")
        lines.append(line)
    if len(found) != 1:
        raise BenchError(f"{len(found)} instances of {loop['cell']} in {PARENT}")
    name = f"{PARENT}_{loop['key']}_break"
    new_ports = ports + [outer[BREAK], outer[output]]
    return name, new_ports, "\n".join([f".subckt {name} {' '.join(new_ports)}", *lines, f".ends {name}", ""])


def loads(key):
    lines = ["* latch tails on VBL, trim units on VBT, drains held at their usual level",
             "vtail tail 0 0.3", "vunit unit 0 0.5"]
    lines += [f"xtail{index} tail vbl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
              for index in range(LATCH_TAIL_UNITS)]
    lines += [f"xunit{index} unit vbt vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
              for index in range(TRIM_UNITS)]
    lines += ["* wire on each line; VBN carries about 600 tail gates (4.5 pF), VBPA the preamplifier loads",
              f"cwbl vbl 0 {WIRE}", f"cwbt vbt 0 {WIRE}", "cvbn vbn 0 5.5p", "cvbpa vbpa 0 0.5p", "cvcmx vcmx 0 1p"]
    if key != "vcmx":
        return lines
    lines += ["* PH1 high, the heavier case: thirty buckets on VCMX through their switches"]
    for index in range(BUCKETS):
        lines += [f"xbsw{index} vcmx 0 bucket{index} vdd sg13_lv_pmos w=4u l=0.3u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
                  f"xbcap{index} bucket{index} 0 cap_cmim w=13.5u l=13.5u m=1"]
    return lines


def deck(loop, cell_name, ports, cells_file, header_file, sweep_file):
    a = f"{loop['output']}_{loop['key']}".lower()
    b = f"{BREAK}_{loop['key']}".lower()
    check_name, check_expression, _, _ = loop["check"]
    lines = [
        f"vq_bias {loop['key']} loop, Middlebrook injection at {loop['output']}",
        f".include {header_file}",
        f".include {cells_file}",
        *SUPPLIES,
        f"xdut {' '.join(port.lower() for port in ports)} {cell_name}",
        f"vinj {b} {a} dc 0 ac 1",
        f"iinj 0 {b} dc 0 ac 0",
        *loads(loop["key"]),
        ".control",
        "op",
        f"let check = {check_expression}",
        f"echo {check_name}_v = $&check",
        "ac dec 20 1 10g",
        f"let tv = -v({a}) / v({b})",
        "alter vinj acmag=0",
        "alter iinj acmag=1",
        "ac dec 20 1 10g",
        "let ti = i(vinj) / (1 - i(vinj))",
        "let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)",
        f"wrdata {sweep_file} loop",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(key):
    loop = dict(LOOPS[key], key=key)
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()

    leaf_name, leaf_extra, moved, leaf_text = broken_cell(netlist, loop)
    cell_name, ports, parent_text = broken_parent(netlist, loop, leaf_name, leaf_extra)
    cells_file = folder / f"{key}_break.spice"
    cells_file.write_text(netlist + "\n" + leaf_text + parent_text)
    sweep_file = folder / f"{key}_loop.txt"
    sweep_file.unlink(missing_ok=True)
    log_file = folder / f"{key}_loop.log"
    log = run(folder, f"{key}_loop", deck(loop, cell_name, ports, cells_file, header, sweep_file))

    check_name, _, low, high = loop["check"]
    found = re.search(rf"(?m)^{check_name}_v = (\S+)", log)
    if not found:
        raise BenchError(f"no {check_name}_v in {log_file}")
    level = float(found[1])
    if not low <= level <= high:
        raise BenchError(f"{check_name}_v = {level:.4f} at the operating point, outside {low} to {high}: the bias is not in its working state")
    if not sweep_file.exists():
        raise BenchError(f"ngspice wrote no sweep; see {log_file}")
    figures = loop_figures(*read_sweep(sweep_file.read_text()))
    return moved, level, figures


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in LOOPS:
        print(f"usage: {sys.argv[0]} {'|'.join(LOOPS)}", file=sys.stderr)
        return 2
    key = sys.argv[1]
    try:
        moved, level, figures = simulate(key)
    except (BenchError, LoopError, SimulationError, OSError, KeyError) as error:
        print(f"loopgain {key}: {error}", file=sys.stderr)
        return 1
    check_name = LOOPS[key]["check"][0]
    print(f"# {key} loop broken at the gates of {' '.join(moved)}")
    print(f"{check_name}_mv = {level * 1000:.2f}")
    print(f"dc_gain_db = {figures.dc_gain_db:.2f}")
    print(f"unity_gain_mhz = {figures.unity_hz / 1e6:.4f}")
    print(f"phase_margin_deg = {figures.phase_margin_deg:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
