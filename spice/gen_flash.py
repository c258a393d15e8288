"""Writes spice/vq_flash.spice, the whole macro, and spice/vq_column.spice, its delay-bench stand-in."""
from pathlib import Path

SLICES = 15
SPINES = ["clkt", "ph1t", "ph1c", "ph2t", "ph2c"]
BIAS = ["vbn", "vbpa", "vbl", "vbt", "vcmx"]
SLICE_PORTS = ("VINP VINM UPREV UTAP DPREV DTAP T0 T1 T2 T3 CLKT CLKC PH1T PH1C PH2T PH2C "
               "VBN VBPA VBL VBT VCMX D VDD VSS")
COLUMN_FULL_SLICES = (7, 14)
# the light slice takes its preamplifier and latch from the built netlists
SLICE_NETLIST = Path(__file__).resolve().parent.parent / "build" / "vq_slice.spice"


def trim_pins(index):
    return " ".join(f"TRIM{index}_{bit}" for bit in range(4))


def device(name, drain, gate, source, bulk, model, w, l, units=1):
    """One transistor standing in for `units` parallel ones of width w: the same
    gate area, and the junction area and perimeter of all of them."""
    area = units * w * 0.34
    perimeter = units * 2 * (w + 0.34)
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={units * w:g}u l={l:g}u ng=1 "
            f"as={area:g}p ad={area:g}p ps={perimeter:g}u pd={perimeter:g}u")


def subcircuit(text, name):
    """Port names and element lines of one .subckt in a netlist."""
    lines = text.splitlines()
    head = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    body = []
    for line in lines[head + 1:]:
        if line.startswith(".ends"):
            return lines[head].split()[2:], body
        if line and line[0] not in "*+":
            body.append(line)
    raise ValueError(f"{name} has no .ends")


def flattened(instance, prefix):
    """The slice's instance of a leaf cell written out flat from the built netlists,
    with parallel units (the same nodes and length, names that differ only in
    their number) lumped into one device of their total width and junctions."""
    _, slice_lines = subcircuit(SLICE_NETLIST.read_text(), "vq_slice")
    nets = next(line.split() for line in slice_lines if line.split()[0] == instance)
    cell = nets[-1]
    ports, body = subcircuit((SLICE_NETLIST.parent / f"{cell}.spice").read_text(), cell)
    names = dict(zip(ports, nets[1:-1]))

    devices = {}
    for line in body:
        words = line.split()
        if words[0].startswith("CW"):
            continue
        base = words[0].rstrip("0123456789").rstrip("_")
        params = dict(word.split("=", 1) for word in words if "=" in word)
        params.pop("m", None)
        model_at = next(i for i, word in enumerate(words) if "=" in word) - 1
        nodes = [names.get(node, prefix + node) for node in words[1:model_at]]
        key = (base, tuple(nodes), words[model_at], params.get("l"))
        if key not in devices:
            devices[key] = params
            continue
        for size, unit in (("w", "u"), ("as", "p"), ("ad", "p"), ("ps", "u"), ("pd", "u")):
            total = float(devices[key][size][:-1]) + float(params[size][:-1])
            devices[key][size] = f"{round(total, 6):g}{unit}"

    lines = []
    for (base, nodes, model, _), params in devices.items():
        text = " ".join(f"{key}={value}" for key, value in params.items())
        lines.append(f"{instance}_{base[1:]} {' '.join(nodes)} {model} {text}")
    return lines


def light_slice():
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    return [
        "* A slice as the column's shared nets see it: vq_slice without its converter.",
        "* The preamplifier and latch stay for the kicks they put on VBN, VBPA and VBL",
        "* and for their load on the local clocks; without them the column ran up to",
        "* 5.3 ps fast at slow. Their tails are one device each, of the same total width.",
        "* Of the trim DAC only its steady currents on PP and PM stay, at the bench's",
        "* code 8: the PMOS mirror and a sink of 8 units on PP and 7 on PM. Without",
        "* them the operating point at slow, -40 C fell back to ngspice's transient one.",
        f".subckt vq_slice_light {SLICE_PORTS}",
        "XLU UPREV UTAP VSS vq_ladder",
        "XLD DPREV DTAP VSS vq_ladder",
        "XSP VINP UTAP VCMX XP PH1T PH1C PH2T PH2C VDD VSS vq_subtractor",
        "XSM VINM DTAP VCMX XM PH1T PH1C PH2T PH2C VDD VSS vq_subtractor",
        "XCLK CLKT LCKB RSTB VDD VSS vq_clklocal",
        "",
        "* preamplifier",
        *flattened("XPRE", "PRE_"),
        "",
        "* trim DAC currents at code 8",
        device("XTRIM_MUR", "TRIM_REF", "VBT", "VSS", "VSS", nmos, 0.5, 4, units=2),
        device("XTRIM_MUP", "PP", "VBT", "VSS", "VSS", nmos, 0.5, 4, units=8),
        device("XTRIM_MUM", "PM", "VBT", "VSS", "VSS", nmos, 0.5, 4, units=7),
        "XTRIM_MPD TRIM_REF TRIM_REF VDD VDD sg13_lv_pmos w=1.06667u l=0.5u ng=1 "
        "as=0.3627p ad=0.3627p ps=2.813u pd=2.813u",
        device("XTRIM_MPP", "PP", "TRIM_REF", "VDD", "VDD", pmos, 4, 0.5),
        device("XTRIM_MPM", "PM", "TRIM_REF", "VDD", "VDD", pmos, 4, 0.5),
        "",
        "* latch",
        *flattened("XLAT", "LAT_"),
        "",
        "* D has no driver here; 1 Gohm holds it low without rshunt",
        "RD D VSS 1e9",
        "",
        "* wire estimates",
        "CWXP XP VSS 2f m=1",
        "CWXM XM VSS 2f m=1",
        "CWPP PP VSS 2f m=1",
        "CWPM PM VSS 2f m=1",
        "CWLP LP VSS 2f m=1",
        "CWLM LM VSS 2f m=1",
        "CWCLKT CLKT VSS 3f m=1",
        "CWLCKB LCKB VSS 3f m=1",
        "CWRSTB RSTB VSS 2f m=1",
        ".ends vq_slice_light",
        "",
    ]


def column(name, slice_cell):
    lines = [f".subckt {name} VINP VINM VREFP VREFN CLK PH1 PH2"]
    lines += [f"+ {trim_pins(i)}" for i in range(SLICES)]
    lines += ["+ " + " ".join(f"D{i}" for i in range(SLICES)) + " VDD VSS", ""]

    lines += ["* bias and clocks",
              "xbias VREFP VREFN vbn vbpa vbl vbt vcmx VDD VSS vq_bias",
              "* The regeneration spine is the CLK pin's own wire, so the splitter's CLKT output,",
              "* which serves benches of one slice, stays off the spine. No slice uses CLKC.",
              "xclk CLK PH1 PH2 clkt_gen clkc_gen ph1t_0 ph1c_0 ph2t_0 ph2c_0 VDD VSS vq_clkgen",
              "",
              "* reference decoupling",
              "xcrefp VREFP VSS cap_cmim w=30e-6 l=30e-6 m=1",
              "xcrefn VREFN VSS cap_cmim w=30e-6 l=30e-6 m=1",
              "",
              "* Long nets run the column in fifteen 50 um segments, each estimated at",
              "* 10 fF (0.2 fF/um) with 2 ohm for the wide input and clock wires."]

    for i in range(SLICES):
        lines += ["", f"* slice {i}"]
        for net in SPINES:
            start = "CLK" if net == "clkt" and i == 0 else f"{net}_{i}"
            lines.append(f"r{net}_{i} {start} {net}_{i + 1} 2")
            lines.append(f"c{net}_{i} {net}_{i + 1} VSS 10f")
        for net, port in (("vinp", "VINP"), ("vinm", "VINM")):
            start = port if i == 0 else f"{net}_{i}"
            lines.append(f"r{net}_{i} {start} {net}_{i + 1} 2")
            lines.append(f"c{net}_{i} {net}_{i + 1} VSS 10f")
        for net in BIAS:
            lines.append(f"c{net}_{i} {net} VSS 10f")
        up_previous = "VREFN" if i == 0 else f"utap{i}"
        down_previous = "VREFP" if i == 0 else f"dtap{i}"
        lines.append(f"xs{i} vinp_{i + 1} vinm_{i + 1} {up_previous} utap{i + 1} {down_previous} dtap{i + 1} "
                     f"{trim_pins(i)} clkt_{i + 1} VSS " + " ".join(f"{net}_{i + 1}" for net in SPINES[1:]) + " "
                     + " ".join(BIAS) + f" D{i} VDD VSS {slice_cell(i)}")

    lines += ["", "* last segment of each string",
              f"xlu{SLICES} utap{SLICES} VREFP VSS vq_ladder",
              f"xld{SLICES} dtap{SLICES} VREFN VSS vq_ladder",
              f".ends {name}", ""]
    return lines


def flash():
    lines = ["* vq_flash: fifteen slices, two interleaved ladders, bias and clock generation",
             "* Generated by spice/gen_flash.py; edit the generator, not this file."]
    return "\n".join(lines + column("vq_flash", lambda i: "vq_slice"))


def column_stand_in():
    lines = ["* vq_column: vq_flash with full slices 7 and 14 only, for the delay bench",
             "* Generated by spice/gen_flash.py; edit the generator, not this file.", ""]
    lines += light_slice()
    lines += column("vq_column", lambda i: "vq_slice" if i in COLUMN_FULL_SLICES else "vq_slice_light")
    return "\n".join(lines)


if __name__ == "__main__":
    here = Path(__file__).parent
    (here / "vq_flash.spice").write_text(flash())
    (here / "vq_column.spice").write_text(column_stand_in())
