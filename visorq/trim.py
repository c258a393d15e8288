"""Trim search and held-threshold run of one slice, in one ngspice run.

The search follows the production procedure: the input is forced to the
slice's ideal threshold plus half a nominal step, and the code is set from
the MSB, keeping a bit when D reads 1 in a majority of three reads. The code
is then held at the corner's supply and temperature, and the threshold is
found at that code and at its neighbour toward the ideal level. The same
two thresholds are found at the trim point right after the search, which
gives the model its trim-point offset and step.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from visorq import model
from visorq.ngspice import SUPPLIES
from visorq.search import NOMINAL_STEP
from visorq.threshold import ideal_threshold, threshold

TRIM_VDD = 1.2
TRIM_TEMP = 27
READS = 3

# CLK rises at FIRST_EDGE + k ns; D is read READ_AFTER after an edge, and the
# run stops 100 ps later, just after the next edge, to change code or level.
FIRST_EDGE = 0.5e-9
READ_AFTER = 0.95e-9
STOP_AFTER = 1.05e-9
# latch difference read late in regeneration, before the reset pulse
LATCH_AFTER = 0.4e-9
LATCH_RESOLVED = 0.1

HELD_TESTS = 6
NEIGHBOUR_TESTS = 5
FIRST_REACH = 0.001
# the step varies by about a factor of four over corners and samples on the
# drawn slice, so the neighbour's probes widen faster
NEIGHBOUR_REACH = 0.002


def at_trim_point(vdd, temp):
    return abs(vdd - TRIM_VDD) < 1e-6 and abs(temp - TRIM_TEMP) < 1e-6


def majority(reads):
    """1 when most reads are 1."""
    if len(reads) != READS or any(r not in (0, 1) for r in reads):
        raise ValueError(f"expected {READS} reads of 0 or 1, got {reads!r}")
    return int(sum(reads) * 2 > len(reads))


def search_code(reads_by_bit):
    """Code from the MSB-first search, given the reads of each trial (bit 3 first)."""
    if len(reads_by_bit) != 4:
        raise ValueError("the search has four trials")
    code = 0
    for bit, reads in zip((3, 2, 1, 0), reads_by_bit):
        if majority(reads):
            code += 1 << bit
    return code


def neighbour_code(code, error):
    """The code next to the held one on the side of the ideal threshold (a higher code raises it)."""
    if error > 0:
        return code - 1 if code > 0 else code + 1
    return code + 1 if code < 15 else code - 1


@dataclass
class TrimResult:
    slice_index: int
    reads_by_bit: list
    code: int
    held: list = field(default_factory=list)
    neighbour_code: int = -1
    neighbour: list = field(default_factory=list)
    point_held: list = field(default_factory=list)
    point_neighbour_code: int = -1
    point_neighbour: list = field(default_factory=list)
    latch: list = field(default_factory=list)

    def figures(self):
        """Figures in mV: error at the held code, pre-trim offset, step and gap to the best code."""
        if search_code(self.reads_by_bit) != self.code:
            raise ValueError(f"the run held code {self.code}, but its reads give {search_code(self.reads_by_bit)}")
        ideal = ideal_threshold(self.slice_index)
        held, held_half = threshold(*zip(*self.held))
        near, near_half = threshold(*zip(*self.neighbour))
        if self.neighbour_code != neighbour_code(self.code, held - ideal):
            raise ValueError(f"the run probed code {self.neighbour_code}, not the neighbour toward the ideal level")
        step = (near - held) / (self.neighbour_code - self.code)
        if step <= 0:
            raise ValueError(f"a higher code lowered the threshold ({step * 1e3:.3f} mV a code)")
        error = held - ideal
        offset = error - (self.code - 7.5) * step
        best = min(abs(error + (code - self.code) * step) for code in range(16))
        point_offset, point_step, point_half = self._trim_point(ideal)
        comparator = model.Comparator(self.slice_index, offset=offset, step=step,
                                      trim_point_offset=point_offset, trim_point_step=point_step)
        return {
            "trim_code": self.code,
            "threshold_error_mv": abs(error) * 1e3,
            "threshold_signed_mv": error * 1e3,
            "offset_mv": offset * 1e3,
            "step_mv": step * 1e3,
            "gap_mv": (abs(error) - best) * 1e3,
            "resolution_mv": max(held_half, near_half) * 1e3,
            "point_offset_mv": point_offset * 1e3,
            "point_step_mv": point_step * 1e3,
            "point_resolution_mv": point_half * 1e3,
            "model_code": model.trim(comparator).code,
            "model_gap_mv": model.gap(comparator, held) * 1e3,
            "converter_checks": len(self._resolved()),
            "converter_misses": sum(d != (difference > 0) for d, difference in self._resolved()),
        }

    def _resolved(self):
        # D against the latch's sign wherever the latch had clearly decided
        return [(d, difference) for d, difference in self.latch if abs(difference) >= LATCH_RESOLVED]

    def _trim_point(self, ideal):
        held, held_half = threshold(*zip(*self.point_held))
        near, near_half = threshold(*zip(*self.point_neighbour))
        if self.point_neighbour_code != neighbour_code(self.code, held - ideal):
            raise ValueError(f"the run probed code {self.point_neighbour_code} at the trim point, "
                             "not the neighbour toward the ideal level")
        step = (near - held) / (self.point_neighbour_code - self.code)
        if step <= 0:
            raise ValueError(f"a higher code lowered the threshold at the trim point ({step * 1e3:.3f} mV a code)")
        offset = held - ideal - (self.code - 7.5) * step
        return offset, step, max(held_half, near_half)


def parse_log(text, slice_index, vdd):
    """TrimResult from the 'trace' lines that the deck echoes; anything missing or garbled raises.

    Reads of D are voltages. The search runs at 1.2 V and the threshold
    probes at the corner's vdd; a read outside the supply raises.
    """
    reads = {}
    codes = {}
    points = {"held": [], "neighbour": [], "point_held": [], "point_neighbour": []}
    latch = []
    corner_is_trim_point = False
    for line in text.splitlines():
        if not line.startswith("trace "):
            continue
        kind, *values = line.split()[1:]
        try:
            if kind == "search" and len(values) == 1 + READS:
                reads[int(values[0])] = [_digital(word, TRIM_VDD) for word in values[1:]]
            elif kind in ("code", "neighbour_code", "point_neighbour_code") and len(values) == 1:
                codes[kind] = int(float(values[0]))
            elif kind in points and len(values) == 2:
                supply = TRIM_VDD if kind.startswith("point_") else vdd
                points[kind].append((float(values[0]), _digital(values[1], supply)))
            elif kind == "latch" and len(values) == 3:
                supply = TRIM_VDD if values[0] == "point" else vdd
                latch.append((_digital(values[1], supply), float(values[2])))
            elif kind == "corner" and values == ["trim_point"]:
                corner_is_trim_point = True
            elif kind != "preset":
                raise ValueError
        except ValueError:
            raise ValueError(f"garbled line: {line!r}") from None
    if sorted(reads) != [0, 1, 2, 3] or "code" not in codes:
        raise ValueError("the run did not finish its search")
    if corner_is_trim_point:
        if not at_trim_point(vdd, TRIM_TEMP) or points["held"] or points["neighbour"] or "neighbour_code" in codes:
            raise ValueError("a run at the trim point probes the corner apart")
        points["held"], points["neighbour"] = points["point_held"], points["point_neighbour"]
        codes["neighbour_code"] = codes.get("point_neighbour_code")
    for where in ("point_", ""):
        if (len(points[where + "held"]) != HELD_TESTS or len(points[where + "neighbour"]) != NEIGHBOUR_TESTS
                or where + "neighbour_code" not in codes):
            raise ValueError("the run did not finish its threshold probes")
    reads_made = READS * 4 + (HELD_TESTS + NEIGHBOUR_TESTS) * (1 if corner_is_trim_point else 2)
    if len(latch) != reads_made:
        raise ValueError(f"the run traced the latch at {len(latch)} of its {reads_made} reads")
    return TrimResult(slice_index, [reads[bit] for bit in (3, 2, 1, 0)], codes["code"],
                      points["held"], codes["neighbour_code"], points["neighbour"],
                      points["point_held"], codes["point_neighbour_code"], points["point_neighbour"], latch)


def _digital(word, vdd):
    # D read near mid-supply is late, which happens only within microvolts of
    # the threshold; it is taken as the deck took it, 1 above half the supply.
    value = float(word) / vdd
    if not -0.1 <= value <= 1.1:
        raise ValueError
    return int(value > 0.5)


def deck(slice_index, header, netlist, vdd, temp):
    """The ngspice deck: search at 27 C and 1.2 V, then the held code at the corner."""
    i = slice_index
    ideal = ideal_threshold(i)
    flat = slice_is_flat(Path(netlist).read_text())

    def plate(subtractor, net):
        return f"{subtractor}_{net}" if flat else f"{subtractor}.{net}"

    force = ideal + NOMINAL_STEP / 2
    lines = [
        f"vq_slice {i} trim search and held threshold",
        f".include {header}",
        f".include {netlist}",
        "* reltol 1e-3 halves the run; slice 7 at tt decided every probe as at 1e-4",
        "* (checked with the earlier bisection over +-48 mV, not with these probes)",
        ".option reltol=1e-3",
        "* 1 Tohm on every node, since X has no DC path",
        ".option rshunt=1e12",
        "* Newton from zero lost one slow sample's corner operating point, and",
        "* ngspice then fell back to the transient one; gmin stepping finds it",
        ".option noopiter",
        f".param force={force:.6g} level={force:.6g}",
        ".param xpre_p=0.78 xpre_m=0.78 apre_p=0.6 apre_m=0.6 bpre=0.78",
        ".param c0=0 c1=0 c2=0 c3=1",
        "",
        "* supplies and references through 5 ohm",
        *SUPPLIES,
        "",
        "* both ladder strings; the slice holds segment i of each",
    ]
    for j in range(16):
        if j == i:
            continue
        lines.append(f"xlu{j} {_up(j)} {_up(j + 1)} vss vq_ladder")
        lines.append(f"xld{j} {_down(j)} {_down(j + 1)} vss vq_ladder")
    lines += [
        "",
        "* clocks, 30 ps edges through 50 ohm; PH1 comes first so that the",
        "* bucket is charged before it first meets the coupling capacitor",
        f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.4g} 30p 30p 470p 1n)",
        f"vph1 ph1_src 0 pulse(0 {{vdd}} {FIRST_EDGE + 0.35e-9:.4g} 30p 30p 1.84n 4n)",
        f"vph2 ph2_src 0 pulse(0 {{vdd}} {FIRST_EDGE + 2.35e-9:.4g} 30p 30p 1.84n 4n)",
        "rclk clk_src clk 50",
        "rph1 ph1_src ph1 50",
        "rph2 ph2_src ph2 50",
        "xclk clk ph1 ph2 clkt_gen clkc ph1t ph1c ph2t ph2c vdd vss vq_clkgen",
        "",
        "* The CLK pin is the regeneration spine, as in the macro. 360 fF stands in",
        "* for the rest of the spine: in the macro netlist its wire is about 0.32 pF,",
        "* and the clocked gates of the other fourteen slices, not in this deck, add more.",
        "cclk clk 0 360f",
        "cclkc clkc 0 200f",
        "",
        "* differential input through 25 ohm a side",
        "vlevel level_src 0 dc {level}",
        "rlevel level_src level 1k",
        "clevel level 0 10f",
        "bvinp vinp_src 0 v='0.6+v(level)/2'",
        "bvinm vinm_src 0 v='0.6-v(level)/2'",
        "rinp vinp_src vinp 25",
        "rinm vinm_src vinm 25",
        "",
        "* trim code",
        "vt0 t0 0 dc {c0*vdd}",
        "vt1 t1 0 dc {c1*vdd}",
        "vt2 t2 0 dc {c2*vdd}",
        "vt3 t3 0 dc {c3*vdd}",
        "",
        "xbias vrefp vrefn vbn vbpa vbl vbt vcmx vdd vss vq_bias",
        f"xdut vinp vinm {_up(i)} {_up(i + 1)} {_down(i)} {_down(i + 1)} t0 t1 t2 t3",
        "+ clk clkc ph1t ph1c ph2t ph2c vbn vbpa vbl vbt vcmx d vdd vss vq_slice",
        "cd d 0 20f",
        "",
        "* coupling capacitors and buckets preset to their converged charge: X at",
        "* VIN - TAP + VCMX, the bucket's input plate at the tap and its other plate at VCMX",
        ".ic v(xdut.xp)={xpre_p} v(xdut.xm)={xpre_m}",
        f".ic v(xdut.{plate('xsp', 'a')})={{apre_p}} v(xdut.{plate('xsm', 'a')})={{apre_m}}",
        f".ic v(xdut.{plate('xsp', 'b')})={{bpre}} v(xdut.{plate('xsm', 'b')})={{bpre}}",
        f".save v(d) v(xdut.lp) v(xdut.lm) v(vinp) v(vinm) v(vcmx) v({_up(i + 1)}) v({_down(i + 1)})",
        "",
        ".control",
    ]
    lines += _preset(TRIM_VDD, TRIM_TEMP, i)
    lines += _search(TRIM_VDD, ideal)
    if at_trim_point(vdd, temp):
        # the trim point is the corner, so its probes stand for both
        lines += ["echo \"trace corner trim_point\"", ".endc", ".end", ""]
        return "\n".join(lines)
    lines += [
        "",
        "* hold the code at the corner",
        f"alterparam vdd={vdd:.6g}",
        f"alterparam level={ideal:.6g}",
        "alterparam c3=$&k3",
        "alterparam c2=$&k2",
        "alterparam c1=$&k1",
        "alterparam c0=$&k0",
    ]
    lines += _preset(vdd, temp, i)
    lines += _bisect(vdd, ideal)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def slice_is_flat(netlist):
    """True when vq_slice is the extracted, flat netlist, whose inner nets read xsp_a for xsp.a.

    The schematic slice holds its subtractors as instances xsp and xsm; the
    extracted one holds their nets under flat names. A netlist with no
    vq_slice, or with neither, raises.
    """
    body = []
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "vq_slice"
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line.lower())
    if not body:
        raise ValueError("the netlist holds no vq_slice")
    text = "\n".join(body)
    hierarchical = re.search(r"(?m)^xsp\s", text) is not None
    flat = re.search(r"\bxsp_a\b", text) is not None
    if hierarchical == flat:
        raise ValueError("vq_slice is neither the schematic (instance xsp) nor the extracted slice (net xsp_a)")
    return flat


def _up(k):
    return "vrefn" if k == 0 else "vrefp" if k == 16 else f"u{k}"


def _down(k):
    return "vrefp" if k == 0 else "vrefn" if k == 16 else f"w{k}"


def _preset(vdd, temp, i):
    return [
        "",
        "* operating point, then preset X to VIN - TAP + VCMX on each side",
        f"alterparam vdd={vdd:.6g}",
        "reset",
        f"option temp={temp:.6g}",
        "tran 10p 20p",
        f"let xp = v(vinp)[0] - v({_up(i + 1)})[0] + v(vcmx)[0]",
        f"let xm = v(vinm)[0] - v({_down(i + 1)})[0] + v(vcmx)[0]",
        "let vcmx0 = v(vcmx)[0]",
        f"let tap_p = v({_up(i + 1)})[0]",
        f"let tap_m = v({_down(i + 1)})[0]",
        "echo \"trace preset $&vcmx0 $&xp $&xm\"",
        "alterparam xpre_p=$&xp",
        "alterparam xpre_m=$&xm",
        "alterparam apre_p=$&tap_p",
        "alterparam apre_m=$&tap_m",
        "alterparam bpre=$&vcmx0",
        "reset",
        f"option temp={temp:.6g}",
    ]


def _search(vdd, ideal):
    lines = ["", "* search, MSB first, three reads a trial, then the threshold at the trim point"]
    stops = [FIRST_EDGE + (4 * k + 4) * 1e-9 + STOP_AFTER for k in range(4)]
    start = FIRST_EDGE + 16e-9
    tests = HELD_TESTS + NEIGHBOUR_TESTS
    stops += [start + (2 * j + 2) * 1e-9 + STOP_AFTER for j in range(tests)]
    lines += [f"stop when time = {t:.6g}" for t in stops[:-1]]
    lines += [f"tran 20p {stops[-1] - 0.05e-9:.6g}",
              "let k3 = 1", "let k2 = 0", "let k1 = 0", "let k0 = 0"]
    for k, bit in enumerate((3, 2, 1, 0)):
        edges = [FIRST_EDGE + (4 * k + 2 + n) * 1e-9 for n in range(READS)]
        names = []
        for n, edge in enumerate(edges):
            name = f"r{bit}{n}"
            names.append(name)
            lines.append(f"meas tran {name} find v(d) at={edge + READ_AFTER:.6g}")
            lines += _latch_trace("point", name, edge)
        lines.append(f"echo \"trace search {bit} " + " ".join(f"$&{n}" for n in names) + "\"")
        lines.append("let ones = " + " + ".join(f"({n} gt {vdd / 2:.6g})" for n in names))
        lines += ["if ones lt 2", f"  let k{bit} = 0", f"  alter vt{bit} dc = 0", "end"]
        if bit > 0:
            lines += [f"let k{bit - 1} = 1", f"alter vt{bit - 1} dc = {vdd:.6g}", "resume"]
    lines.append("let code = 8*k3 + 4*k2 + 2*k1 + k0")
    lines.append("echo \"trace code $&code\"")
    lines.append("set held_code = \"$&code\"")
    lines += _start_probe(f"{ideal:.6g}")
    lines += ["alter vlevel dc = $&probe", "resume"]
    lines += _probes(vdd, ideal, start, "point_")
    return lines


def _bisect(vdd, ideal):
    tests = HELD_TESTS + NEIGHBOUR_TESTS
    stops = [FIRST_EDGE + (2 * j + 2) * 1e-9 + STOP_AFTER for j in range(tests)]
    lines = ["", "* threshold at the held code, then at its neighbour", "delete all"]
    lines += [f"stop when time = {t:.6g}" for t in stops[:-1]]
    lines += [f"tran 20p {stops[-1] - 0.05e-9:.6g}", "let code = $held_code"]
    lines += _start_probe(f"{ideal:.6g}")
    lines += _probes(vdd, ideal, FIRST_EDGE, "")
    return lines


def _probes(vdd, ideal, start, prefix):
    # one probe every two clock periods from start; the tran's stops are the caller's
    tests = HELD_TESTS + NEIGHBOUR_TESTS
    lines = []
    for j in range(tests):
        read = start + (2 * j + 2) * 1e-9 + READ_AFTER
        kind = prefix + ("held" if j < HELD_TESTS else "neighbour")
        lines += [f"meas tran q{j} find v(d) at={read:.6g}"]
        lines += _latch_trace("point" if prefix else "corner", f"q{j}", read - READ_AFTER)
        lines += [f"echo \"trace {kind} $&probe $&q{j}\"",
                  f"if q{j} gt {vdd / 2:.6g}", "  let high = probe", "  let hashigh = 1",
                  "else", "  let low = probe", "  let haslow = 1", "end",
                  "if haslow + hashigh gt 1", "  let probe = (low + high)/2", "else",
                  "  if hashigh gt 0", "    let probe = high - reach", "  else",
                  "    let probe = low + reach", "  end", "  let reach = 2*reach", "end"]
        if j == HELD_TESTS - 1:
            lines += _to_neighbour(vdd, ideal, prefix)
        if j < tests - 1:
            lines += ["alter vlevel dc = $&probe", "resume"]
    return lines


def _latch_trace(where, read, edge):
    at = f"at={edge + LATCH_AFTER:.6g}"
    return [f"meas tran lp{read} find v(xdut.lp) {at}", f"meas tran lm{read} find v(xdut.lm) {at}",
            f"let l{read} = lp{read} - lm{read}",
            f"echo \"trace latch {where} $&{read} $&l{read}\""]


def _start_probe(level, reach=FIRST_REACH):
    # Probes widen from the expected level by doubling steps until both
    # answers are seen, then halve the bracket. Keeping the input near the
    # threshold matters: a large excursion leaves (1 - alpha) of itself on the
    # coupling capacitor, and the refresh removes only a fifth of that a period.
    return ["let haslow = 0", "let hashigh = 0", f"let reach = {reach:.6g}", f"let probe = {level}"]


def _to_neighbour(vdd, ideal, prefix):
    return [
        "",
        "* neighbour code toward the ideal threshold",
        "let held = probe",
        "if haslow + hashigh gt 1", "  let held = (low + high)/2", "end",
        f"let error = held - {ideal:.6g}",
        "let ncode = code + 1",
        "if error gt 0", "  let ncode = code - 1", "end",
        "if ncode gt 15", "  let ncode = 14", "end",
        "if ncode lt 0", "  let ncode = 1", "end",
        f"echo \"trace {prefix}neighbour_code $&ncode\"",
        "let n3 = floor(ncode/8)",
        "let n2 = floor((ncode - 8*n3)/4)",
        "let n1 = floor((ncode - 8*n3 - 4*n2)/2)",
        "let n0 = ncode - 8*n3 - 4*n2 - 2*n1",
    ] + [f"let v{b} = n{b}*{vdd:.6g}" for b in range(4)] + [
        f"alter vt{b} dc = $&v{b}" for b in range(4)] + [
        f"let nstep = {NOMINAL_STEP:.6g}*(ncode - code)",
    ] + _start_probe("held + nstep", NEIGHBOUR_REACH) + [""]
