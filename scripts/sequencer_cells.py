#!/usr/bin/env python3
"""Maps the sleep sequencer to sky130_fd_sc_hd cells and types them as the kit's transistor-level subcircuits.

Yosys's write_spice lists a cell's pins out of the subcircuit's order, so the mapped netlist is
connected here by pin name. Run by make rtl.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sleep_sequencer.sv"
TOP = "sleep_sequencer"
PORTS = ["clk", "rst_n", "sleep_req", "sleep", "iso", "ready"]
RESET = "rst_n"
# the RTL's SLEEP state, which rst_n low must give at every output
RESET_STATE = {"sleep": 1, "iso": 1, "ready": 0}
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = PDK / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS = PDK / "spice" / "sky130_fd_sc_hd.spice"


class GenerateError(Exception):
    pass


def synthesise(rtl, mapped, log):
    script = "; ".join([
        f"read_liberty -lib {LIBERTY}",
        f"read_slang -D SYNTHESIS {rtl}",
        f"synth -top {TOP}",
        f"dfflibmap -liberty {LIBERTY}",
        f"abc -liberty {LIBERTY}",
        # dfflibmap puts a clock inverter before each negedge flop; one serves both
        "opt_merge -share_all",
        "opt_clean",
        f"write_verilog -noattr {mapped}",
    ])
    with open(log, "w") as out:
        status = subprocess.run(["yosys", "-p", script], stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise GenerateError(f"yosys exited {status} (see {log})")


# the mapped netlist: declarations, cell instances and assigns, as write_verilog -noattr types them

TOKEN = re.compile(r"\\\S+|\d+'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+|[A-Za-z_$][\w$]*|\d+|[\[\]{}():,.=;]")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found, at = [], 0
    for match in TOKEN.finditer(text):
        if text[at:match.start()].strip():
            raise GenerateError(f"the mapped netlist has text that this generator does not read: {text[at:match.start()].strip()[:40]!r}")
        found.append(match.group(0))
        at = match.end()
    if text[at:].strip():
        raise GenerateError(f"the mapped netlist ends in text that this generator does not read: {text[at:].strip()[:40]!r}")
    return found


def statements(words):
    current = []
    for word in words:
        if word == "endmodule":
            if current:
                raise GenerateError(f"unfinished statement before endmodule: {' '.join(current)}")
            yield ["endmodule"]
        elif word == ";":
            yield current
            current = []
        else:
            current.append(word)
    if current:
        raise GenerateError(f"unfinished statement: {' '.join(current)}")


def constant_bits(text):
    width, value = text.split("'")
    base = value[0].lower() if value[0] not in "sS" else value[1].lower()
    digits = value[1:] if value[0] not in "sS" else value[2:]
    digits = digits.replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise GenerateError(f"constant {text} holds an unknown or floating bit")
    number = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    return [str((number >> bit) & 1) for bit in reversed(range(int(width)))]


class Module:
    def __init__(self, text):
        self.ports, self.directions, self.ranges = [], {}, {}
        self.instances, self.assigns = [], []
        found = False
        for statement in statements(tokens(text)):
            head = statement[0]
            if head == "module":
                if found:
                    raise GenerateError("the mapped netlist holds more than one module")
                found = True
                self.name = statement[1]
                self.ports = [word for word in statement[2:] if word not in "(),"]
            elif head == "endmodule":
                pass
            elif head in ("input", "output", "inout", "wire"):
                rest = statement[1:]
                bits = None
                if rest[0] == "[":
                    msb, lsb = int(rest[1]), int(rest[3])
                    bits = list(range(msb, lsb - 1, -1)) if msb >= lsb else list(range(msb, lsb + 1))
                    rest = rest[5:]
                for name in [word for word in rest if word != ","]:
                    if head != "wire":
                        self.directions[name] = head
                    if name in self.ranges and self.ranges[name] != bits:
                        raise GenerateError(f"net {name} is declared with two widths")
                    self.ranges[name] = bits
            elif head == "assign":
                at = statement.index("=")
                self.assigns.append((self.expression(statement[1:at]), self.expression(statement[at + 1:])))
            elif len(statement) >= 3 and statement[2] == "(":
                self.instances.append((statement[0], statement[1], self.connections(statement[3:-1])))
            else:
                raise GenerateError(f"the mapped netlist has a statement that this generator does not read: {' '.join(statement)[:60]}")
        if not found:
            raise GenerateError("the mapped netlist holds no module")

    def connections(self, words):
        pins, index = {}, 0
        while index < len(words):
            if words[index] == ",":
                index += 1
                continue
            if words[index] != ".":
                raise GenerateError(f"a cell is connected by position, not by pin name: {' '.join(words)[:60]}")
            pin = words[index + 1]
            depth, end = 0, index + 2
            while True:
                depth += {"(": 1, ")": -1}.get(words[end], 0)
                if depth == 0:
                    break
                end += 1
            if pin in pins:
                raise GenerateError(f"pin {pin} is connected twice")
            pins[pin] = self.expression(words[index + 3:end]) if end > index + 3 else []
            index = end + 1
        return pins

    def expression(self, words):
        """The bits of an expression, most significant first: (net, bit) or '0' / '1'."""
        bits, rest = self.term(words)
        if rest:
            raise GenerateError(f"expression not read: {' '.join(words)}")
        return bits

    def term(self, words):
        if not words:
            raise GenerateError("an empty expression")
        head = words[0]
        if head == "{":
            bits, rest = [], words[1:]
            while True:
                part, rest = self.term(rest)
                bits += part
                if rest and rest[0] == ",":
                    rest = rest[1:]
                    continue
                if rest and rest[0] == "}":
                    return bits, rest[1:]
                raise GenerateError(f"unclosed concatenation: {' '.join(words)}")
        if "'" in head:
            return constant_bits(head), words[1:]
        if head[0].isdigit():
            raise GenerateError(f"unsized constant {head}")
        name = head
        if name not in self.ranges:
            raise GenerateError(f"unknown net {name}: it is not declared in the mapped netlist")
        declared = self.ranges[name]
        if len(words) > 1 and words[1] == "[":
            if words[3] == ":":
                msb, lsb = int(words[2]), int(words[4])
                picked = list(range(msb, lsb - 1, -1)) if msb >= lsb else list(range(msb, lsb + 1))
                rest = words[6:]
            else:
                picked, rest = [int(words[2])], words[4:]
            if declared is None or any(bit not in declared for bit in picked):
                raise GenerateError(f"unknown net {name}[{words[2]}]: outside its declaration")
            return [(name, bit) for bit in picked], rest
        return [(name, bit) for bit in (declared or [None])], words[1:]


# the kit's views of its cells

def subcircuit_pins(text, cell):
    match = re.search(rf"(?mi)^\.subckt\s+{re.escape(cell)}\s+((?:.*)(?:\n\+.*)*)", text)
    if not match:
        raise GenerateError(f"cell {cell} is not in {CELLS}")
    return match.group(1).replace("\n+", " ").split()


def braced(text, start):
    """The group that opens at the first brace from start, with its braces."""
    begin = text.index("{", start)
    depth = 0
    for index in range(begin, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[begin:index + 1]
    raise GenerateError("a Liberty group is not closed")


def attributes(group):
    """The simple attributes of a group itself, not of the groups inside it."""
    flat, depth = [], 0
    for char in group[1:-1]:
        depth += {"{": 1, "}": -1}.get(char, 0)
        if depth == 0 and char != "}":
            flat.append(char)
    return dict(re.findall(r'\b(\w+)\s*:\s*"?([^";]*)"?\s*;', "".join(flat)))


def liberty_cell(text, cell):
    match = re.search(rf'\bcell\s*\(\s*"{re.escape(cell)}"\s*\)', text)
    if not match:
        raise GenerateError(f"cell {cell} is not in {LIBERTY}")
    return braced(text, match.end())


def liberty_pin(group, pin):
    """The attributes of one pin of a Liberty cell: direction, function, ..."""
    match = re.search(rf'\bpin\s*\(\s*"{re.escape(pin)}"\s*\)', group)
    if not match:
        raise GenerateError(f"pin {pin} is not in the Liberty cell")
    return attributes(braced(group, match.end()))


def flop_of(group):
    """(state variable, its inverse, clear, preset) of a cell's ff group, or None for a cell without one."""
    if re.search(r"\blatch\s*\(", group):
        raise GenerateError("a latch was mapped, and this generator checks the reset of flops only")
    match = re.search(r'\bff\s*\(\s*"(\w+)"\s*,\s*"(\w+)"\s*\)', group)
    if not match:
        return None
    body = attributes(braced(group, match.end()))
    return match.group(1), match.group(2), body.get("clear", "").strip(), body.get("preset", "").strip()


# nets

class Nets:
    """Bits joined by plain assigns; each joined set is one SPICE node."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def groups(self):
        found = {}
        for bit in list(self.parent):
            found.setdefault(self.find(bit), []).append(bit)
        return found.values()


def bit_name(bit):
    if bit in ("0", "1"):
        return {"0": "vss", "1": "vdd"}[bit]
    name, index = bit
    name = name.lstrip("\\")
    name = name if index is None else f"{name}_{index}"
    return re.sub(r"[^\w]", "_", name)


def generate(module, spice, liberty):
    if module.name != TOP:
        raise GenerateError(f"the mapped module is {module.name}, not {TOP}")
    if module.ports != PORTS:
        raise GenerateError(f"the mapped ports are {module.ports}, not {PORTS}")
    for port in PORTS:
        if module.ranges.get(port) is not None:
            raise GenerateError(f"port {port} is a vector")
        wanted = "output" if port in RESET_STATE else "input"
        if module.directions.get(port) != wanted:
            raise GenerateError(f"port {port} is {module.directions.get(port)}, not {wanted}")

    nets = Nets()
    for lhs, rhs in module.assigns:
        if len(lhs) != len(rhs):
            raise GenerateError(f"an assign of {len(rhs)} bits to {len(lhs)} bits")
        for a, b in zip(lhs, rhs):
            if a in ("0", "1"):
                raise GenerateError("an assign to a constant")
            nets.join(a, b)
    for _, _, pins in module.instances:
        for bits in pins.values():
            for bit in bits:
                nets.find(bit)
    for port in PORTS:
        nets.find((port, None))

    # a joined set is named for its constant's supply, else for its port, else for its shortest bit; a
    # second port in the set hangs on the first through a 0 V source
    node, ties = {}, []
    for group in nets.groups():
        fixed = sorted({bit_name(bit) for bit in group if bit in ("0", "1") or bit[0] in PORTS},
                       key=lambda name: (name not in ("vdd", "vss"), name))
        if "vdd" in fixed and "vss" in fixed:
            raise GenerateError("an assign joins the constants 0 and 1")
        if fixed:
            name = fixed[0]
            ties += [(name, other) for other in fixed[1:]]
        else:
            name = min((bit_name(bit) for bit in group), key=lambda name: (len(name), name))
        for bit in group:
            node[bit] = name
    names = {}
    for bit, name in node.items():
        root = nets.find(bit)
        if names.setdefault(name, root) != root:
            raise GenerateError(f"two nets would both be node {name}")
    if "vdd" in names and nets.find("1") != names["vdd"] or "vss" in names and nets.find("0") != names["vss"]:
        raise GenerateError("a net named vdd or vss is not the supply")

    lines, drivers, loads = [], {}, {}
    evaluated, cells, instances = [], {}, set()
    for cell, instance, pins in module.instances:
        if cell not in cells:
            group = liberty_cell(liberty, cell)
            cells[cell] = (subcircuit_pins(spice, cell), group, flop_of(group))
        order, group, flop = cells[cell]
        logic = [pin for pin in order if pin not in SUPPLIES]
        for pin in pins:
            if pin not in order:
                raise GenerateError(f"{instance} ({cell}) connects pin {pin}, which the kit's subcircuit does not have")
        connected = []
        for pin in order:
            if pin in SUPPLIES:
                connected.append(SUPPLIES[pin])
                continue
            bits = pins.get(pin)
            if not bits:
                raise GenerateError(f"pin {pin} of {instance} ({cell}) is left unconnected")
            if len(bits) != 1:
                raise GenerateError(f"pin {pin} of {instance} ({cell}) takes {len(bits)} bits")
            connected.append(node[bits[0]])
            direction = liberty_pin(group, pin).get("direction")
            if direction not in ("input", "output"):
                raise GenerateError(f"pin {pin} of {cell} is neither input nor output in the Liberty")
            if direction == "output":
                if node[bits[0]] in drivers or node[bits[0]] in ("vdd", "vss") or node[bits[0]] in ("clk", RESET, "sleep_req"):
                    raise GenerateError(f"net {node[bits[0]]} has more than one driver ({instance}.{pin})")
                drivers[node[bits[0]]] = (instance, cell, pin)
            else:
                loads.setdefault(node[bits[0]], []).append(f"{instance}.{pin}")
        evaluated.append((instance, cell, {pin: node[pins[pin][0]] for pin in logic}, group, flop))
        name = f"x{bit_name((instance, None))}"
        if name in instances:
            raise GenerateError(f"two cells would both be {name}")
        instances.add(name)
        lines.append(f"{name} {' '.join(connected)} {cell}")

    for name in loads:
        if name not in drivers and name not in ("vdd", "vss", "clk", RESET, "sleep_req"):
            raise GenerateError(f"net {name} drives {', '.join(loads[name])} and nothing drives it")

    check_reset(evaluated)
    check_decode(evaluated, drivers)
    return lines, ties, sorted(cells)


# Liberty functions in three-valued logic: 0, 1, or None for unknown

FUNCTION_TOKEN = re.compile(r"\s*([A-Za-z_]\w*|[01]|[!'&*|+^()])")


def function_tokens(text):
    found, at = [], 0
    text = text.strip()
    while at < len(text):
        match = FUNCTION_TOKEN.match(text, at)
        if not match:
            raise GenerateError(f"Liberty function '{text}' has a token that this generator does not read")
        found.append(match.group(1))
        at = match.end()
    return found


def evaluate(text, values):
    """The value of a Liberty function with pins looked up in values (0, 1 or None)."""
    words = function_tokens(text)
    at = 0

    def peek():
        return words[at] if at < len(words) else None

    def take():
        nonlocal at
        at += 1
        return words[at - 1]

    def either(a, b):
        return 1 if 1 in (a, b) else (0 if a == 0 and b == 0 else None)

    def both(a, b):
        return 0 if 0 in (a, b) else (1 if a == 1 and b == 1 else None)

    def primary():
        word = take() if peek() is not None else None
        if word == "!":
            value = primary()
            value = None if value is None else 1 - value
        elif word == "(":
            value = disjunction()
            if peek() != ")":
                raise GenerateError(f"Liberty function '{text}' has an unclosed parenthesis")
            take()
        elif word in ("0", "1"):
            value = int(word)
        elif word and word[0].isalpha():
            if word not in values:
                raise GenerateError(f"Liberty function '{text}' names {word}, which is not a pin")
            value = values[word]
        else:
            raise GenerateError(f"Liberty function '{text}' is not read at '{word}'")
        while peek() == "'":
            take()
            value = None if value is None else 1 - value
        return value

    def conjunction():
        value = primary()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            value = both(value, primary())
        return value

    def exclusive():
        value = conjunction()
        while peek() == "^":
            take()
            other = conjunction()
            value = None if value is None or other is None else value ^ other
        return value

    def disjunction():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value = either(value, exclusive())
        return value

    result = disjunction()
    if at != len(words):
        raise GenerateError(f"Liberty function '{text}' has text after its end")
    return result


def check_reset(cells):
    """rst_n low alone, with every other input unknown, gives the SLEEP state at every output.

    Flops are forced only through their clear and preset, and gates follow their Liberty
    functions, repeated until nothing more is known.
    """
    known = {"vdd": 1, "vss": 0, RESET: 0, "clk": None, "sleep_req": None}
    changed = True
    while changed:
        changed = False
        for instance, cell, pins, group, flop in cells:
            inputs = {pin: known.get(net) for pin, net in pins.items()}
            if flop:
                state, inverse, clear, preset = flop
                forced = {"clear": evaluate(clear, inputs) if clear else 0,
                          "preset": evaluate(preset, inputs) if preset else 0}
                if forced["clear"] == 1 and forced["preset"] == 1:
                    raise GenerateError(f"{instance} ({cell}) is cleared and preset at once in reset")
                value = 0 if forced["clear"] == 1 else 1 if forced["preset"] == 1 else None
                inputs.update({state: value, inverse: None if value is None else 1 - value})
            for pin, net in pins.items():
                attributes_of = liberty_pin(group, pin)
                if attributes_of.get("direction") != "output":
                    continue
                function = attributes_of.get("function", "").strip()
                if not function:
                    raise GenerateError(f"output {pin} of {cell} has no Liberty function")
                value = evaluate(function, inputs)
                if value is not None and known.get(net) is None:
                    known[net] = value
                    changed = True
                elif value is not None and known[net] != value:
                    raise GenerateError(f"net {net} evaluates to both levels in reset")
    for instance, cell, pins, group, flop in cells:
        if flop and any(known.get(net) is None for pin, net in pins.items()
                        if liberty_pin(group, pin).get("direction") == "output"):
            raise GenerateError(f"{instance} ({cell}) is not forced by rst_n low alone")
    for output, wanted in RESET_STATE.items():
        if known.get(output) != wanted:
            raise GenerateError(f"output {output} is {known.get(output)} with rst_n low, and SLEEP wants {wanted}")


def check_decode(cells, drivers):
    """Each output is a flop, or one gate whose inputs are all flops, so one flop change cannot glitch it."""
    flop_outputs = {net for _, _, pins, group, flop in cells if flop for pin, net in pins.items()
                    if liberty_pin(group, pin).get("direction") == "output"}
    for output in RESET_STATE:
        if output not in drivers:
            raise GenerateError(f"output {output} is driven by no cell")
        instance, cell, _ = drivers[output]
        if output in flop_outputs:
            continue
        _, _, pins, group, _ = next(entry for entry in cells if entry[0] == instance)
        inputs = [net for pin, net in pins.items() if liberty_pin(group, pin).get("direction") == "input"]
        if any(net not in flop_outputs for net in inputs):
            raise GenerateError(f"output {output} comes from {instance} ({cell}), whose inputs are not all flops")


def main():
    parser = argparse.ArgumentParser(description="Types the sleep sequencer's standard-cell subcircuit.")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "cells" / f"{TOP}.spice")
    args = parser.parse_args()
    out = args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    mapped, log = out.with_suffix(".v"), out.with_suffix(".yosys.log")
    for path in (LIBERTY, CELLS):
        if not path.exists():
            raise GenerateError(f"{path} is missing")
    synthesise(args.rtl, mapped, log)
    module = Module(mapped.read_text())
    lines, ties, cells = generate(module, CELLS.read_text(), LIBERTY.read_text())
    rtl = args.rtl.resolve()
    rtl = rtl.relative_to(ROOT) if rtl.is_relative_to(ROOT) else rtl
    text = [f"* generated by scripts/sequencer_cells.py from {rtl} (Yosys to sky130_fd_sc_hd, "
            f"{LIBERTY.name}): edit the RTL or the generator, not this file",
            f"* {len(lines)} cells: {', '.join(cells)}; the kit's subcircuits come from sky130_fd_sc_hd.spice",
            f"* reset (rst_n low): " + ", ".join(f"{name}={value}" for name, value in RESET_STATE.items()),
            "",
            f".subckt {TOP} {' '.join(PORTS)} vdd vss"]
    text += lines
    text += [f"vtie{index} {a} {b} 0" for index, (a, b) in enumerate(ties)]
    text += [f".ends {TOP}", ""]
    out.write_text("\n".join(text))
    print(f"{out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}: {len(lines)} cells")


if __name__ == "__main__":
    try:
        main()
    except (GenerateError, OSError) as error:
        print(f"sequencer_cells: {error}", file=sys.stderr)
        sys.exit(1)
