#!/usr/bin/env python3
"""Types out the macro testbenches and their expected reads (run from the project root)."""
import json
from pathlib import Path

PERIOD = 5.0
LAUNCH = 0.5
EDGE = 0.1
WORDS = 16
BITS = 16
CHECKER = [0xAAAA if word % 2 == 0 else 0x5555 for word in range(WORDS)]
ONE_HOT = [1 << word for word in range(WORDS)]
PINS = ["rst_n", "sleep_req", "en", "we"] + [f"addr{b}" for b in range(4)] + [f"din{b}" for b in range(BITS)]
HERE = Path(__file__).resolve().parent


class Host:
    """A host that launches every input LAUNCH ns after the rising edge it leaves."""

    def __init__(self):
        self.edges = []
        self.levels = {pin: [(0.0, 0)] for pin in PINS}
        self.reads = []

    def set(self, pin, time, value):
        if self.levels[pin][-1][1] != value:
            self.levels[pin].append((time, value))

    def launch(self, edge, **values):
        for pin, value in values.items():
            self.set(pin, edge + LAUNCH, value)

    def access(self, edge, write, word, data=0):
        self.launch(edge - PERIOD, en=1, we=int(write), **self.address(word), **self.data(data if write else None))

    @staticmethod
    def address(word):
        return {f"addr{b}": (word >> b) & 1 for b in range(4)}

    @staticmethod
    def data(value):
        return {} if value is None else {f"din{b}": (value >> b) & 1 for b in range(BITS)}

    def clock(self, first, count):
        self.edges += [first + PERIOD * k for k in range(count)]
        return self.edges[-1]

    def pwl(self, points):
        text = ["0 0"]
        for time, value in points[1:]:
            before = "0" if value else "{vdd}"
            after = "{vdd}" if value else "0"
            text.append(f"{time - EDGE / 2:.3f}n {before} {time + EDGE / 2:.3f}n {after}")
        return " ".join(text)

    def sources(self):
        lines = []
        clock = [(0.0, 0)]
        for edge in self.edges:
            clock += [(edge, 1), (edge + PERIOD / 2, 0)]
        lines.append(f"vclk clk_s 0 pwl({self.pwl(clock)})")
        lines.append("rclk clk_s clk 50")
        for pin in PINS:
            lines.append(f"v{pin} {pin}_s 0 pwl({self.pwl(self.levels[pin])})")
            lines.append(f"r{pin} {pin}_s {pin} 500")
        return "\n".join(wrap(line) for line in lines)


def wrap(line, width=100):
    words, out, current = line.split(" "), [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    return "\n".join(out + [current])


def nodesets(pattern):
    lines = []
    for word, value in enumerate(pattern):
        for bit in range(BITS):
            one = (value >> bit) & 1
            q, qb = ("{vdd}", "0") if one else ("0", "{vdd}")
            lines.append(f".nodeset v(xmac.xcol{bit}.q{word})={q} v(xmac.xcol{bit}.qb{word})={qb}")
    return "\n".join(lines)


def cell_checks(pattern, time, name):
    lines = [f"let {name} = 0"]
    for word, value in enumerate(pattern):
        for bit in range(BITS):
            wrong = "lt" if (value >> bit) & 1 else "gt"
            lines.append(f"meas tran cell_{word}_{bit} find v(xmac.xcol{bit}.q{word}) at={time:.3f}n")
            lines.append(f"let {name} = {name} + (cell_{word}_{bit} {wrong} 0.5*supply)")
    return "\n".join(lines)


def rail_nodes():
    nodes = ["xmac.vvdd"]
    for bit in range(BITS):
        nodes += [f"xmac.xcol{bit}.bl", f"xmac.xcol{bit}.blb"]
    return nodes


def pulls(nodes):
    # sample at the t=0 operating point, release, pull again when sleep begins
    lines = []
    for index, node in enumerate(nodes):
        wn = 4 if index == 0 else 1
        wp = 2 * wn
        lines.append(f"xpn{index} {node} pull hold{index} 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 "
                     f"ad={wn * 0.29:.4g} as={wn * 0.29:.4g} pd={2 * (wn + 0.29):.4g} ps={2 * (wn + 0.29):.4g}")
        lines.append(f"xpp{index} {node} pull_b hold{index} vdda sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 "
                     f"ad={wp * 0.29:.4g} as={wp * 0.29:.4g} pd={2 * (wp + 0.29):.4g} ps={2 * (wp + 0.29):.4g}")
        lines.append(f"vsense{index} hold{index} held{index} 0")
        lines.append(f"chold{index} held{index} 0 1n")
    return "\n".join(wrap(line) for line in lines)


def echo(names, path):
    lines = []
    for index, name in enumerate(names):
        lines.append(f'echo "{name} = $&{name}"')
        lines.append(f'echo "{name} = $&{name}" {">" if index == 0 else ">>"} {path}')
    return "\n".join(lines)


def dout_probes():
    return " ".join(f"v(dout{b})" for b in range(BITS))


def loads():
    lines = []
    for b in range(BITS):
        lines.append(f"xload{b} dout{b} doutb{b} vdd 0 next_stage")
    lines.append("cready ready 0 10f")
    return "\n".join(lines)


MACRO_PORTS = ("xmac clk en we addr0 addr1 addr2 addr3\n"
               "+ " + " ".join(f"din{b}" for b in range(BITS)) + "\n"
               "+ " + " ".join(f"dout{b}" for b in range(BITS)) + "\n"
               "+ sleep_req rst_n ready vdda vdd 0 solsleepram")

COMMON = """.include $ROOT/spice/solsleepram.spice
.model sleep_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sleep_sequencer.vvp"] delay=10p

* supplies, separate pins at one voltage
vdd vdd 0 {{vdd}}
vdda vdda 0 {{vdda}}
vsupply supply 0 {{vdd}}

* next stage on every output: a minimum inverter and 10 fF of wire
.subckt next_stage in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw in vss 10f
.ends next_stage

{macro}
{loads}
"""


def common():
    return COMMON.format(macro=MACRO_PORTS, loads=loads())


def wake(host, edge):
    """Release reset just before edge; wake at edge, active at the next, first access at the one after."""
    host.set("rst_n", edge - 2.0, 1)
    return edge + 2 * PERIOD


def macro_bench():
    host = Host()
    expect = {"function": [], "retention": [], "wake": None}

    first = wake(host, 5.0)
    edge = first
    for word in range(WORDS):
        host.access(edge, True, word, ONE_HOT[word])
        edge += PERIOD
    for word in range(WORDS):
        host.access(edge, False, word)
        expect["function"].append((edge, ONE_HOT[word]))
        edge += PERIOD
    for word in range(WORDS):
        host.access(edge, True, word, CHECKER[word])
        edge += PERIOD
    for word in range(WORDS):
        host.access(edge, False, word)
        expect["function"].append((edge, CHECKER[word]))
        edge += PERIOD

    # sleep entry: the request is seen at the edge of the last read, which must still reach dout
    request_edge = edge - PERIOD
    host.launch(request_edge - PERIOD, sleep_req=1)
    # the next read is launched on seeing ready high and held until ready is seen high again
    held_word = 0
    host.launch(request_edge, en=1, we=0, **host.address(held_word))
    sleep_edge = request_edge + PERIOD
    host.clock(5.0, int((sleep_edge - 5.0) / PERIOD) + 1)
    pull_on, pull_off = sleep_edge + 0.5, sleep_edge + 5.0
    sleep_end = pull_off + 1000.0

    # the clock restarts two cycles before the wake request
    restart = PERIOD * round((sleep_end + 5.0) / PERIOD)
    host.clock(restart, 2)
    request_fall = restart + PERIOD + 0.2
    host.set("sleep_req", request_fall, 0)
    accept = restart + 4 * PERIOD
    expect["wake"] = {"request_ns": request_fall, "edge_ns": accept, "word": CHECKER[held_word]}
    expect["retention"].append((accept, CHECKER[held_word]))
    edge = accept + PERIOD
    for word in range(1, WORDS):
        host.access(edge, False, word)
        expect["retention"].append((edge, CHECKER[word]))
        edge += PERIOD
    host.launch(edge - PERIOD, en=0)
    last = host.clock(restart + 2 * PERIOD, int((edge - restart) / PERIOD) - 1)
    stop = last + PERIOD

    nodes = rail_nodes()
    text = f"""solsleepram macro: write, read, sleep from the settled rail, wake, read back
* generated by benches/make_benches.py

{common()}
* host
{host.sources()}

* settled start of the rail and bitlines, bench only
vpull pull 0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0 {pull_on:.3f}n 0 {pull_on + 0.1:.3f}n {{vdd}} {pull_off:.3f}n {{vdd}} {pull_off + 0.1:.3f}n 0)
vpull_b pull_b 0 pwl(0 0 1n 0 1.1n {{vdd}} {pull_on:.3f}n {{vdd}} {pull_on + 0.1:.3f}n 0 {pull_off:.3f}n 0 {pull_off + 0.1:.3f}n {{vdd}})
{pulls(nodes)}

* operating point in sleep with the checkerboard stored
{nodesets(CHECKER)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
save clk sleep_req ready {dout_probes()} v(xmac.vvdd) i(vdda) {" ".join(f"i(vsense{k})" for k in range(len(nodes)))}
save {" ".join(f"v(xmac.xcol{b}.q{w})" for w in range(WORDS) for b in range(BITS))}
tran 0.2n {stop:.1f}n 0 2n
let supply = v(supply)[0]

* operating point: every cell holds the pattern
{cell_checks(CHECKER, 0.5, "pattern_errors_op")}

* release of the pull: residual current and the stored pattern
{cell_checks(CHECKER, pull_off, "pattern_errors_release")}
meas tran rail_v find v(xmac.vvdd) at={pull_off:.3f}n
meas tran vdda_current find i(vdda) at={pull_off - 0.2:.3f}n
let pull_sum = {" + ".join(f"abs(i(vsense{k}))" for k in range(len(nodes)))}
meas tran pull_current find pull_sum at={pull_off - 0.2:.3f}n
let residual_pct = 100 * pull_current / abs(vdda_current)
meas tran rail_end_v find v(xmac.vvdd) at={sleep_end:.3f}n
{cell_checks(CHECKER, sleep_end, "pattern_errors_sleep")}
{echo(["supply", "pattern_errors_op", "pattern_errors_release", "pattern_errors_sleep", "rail_v", "rail_end_v", "residual_pct"], "flags.txt")}
wrdata dout.txt clk sleep_req ready {dout_probes()}
.endc
.end
"""
    (HERE / "macro.sp").write_text(text)
    (HERE / "macro.expect.json").write_text(json.dumps(expect, indent=1) + "\n")


def hold_snm_bench():
    host = Host()
    text = f"""solsleepram hold static noise margin of one cell at the settled sleep rail
* generated by benches/make_benches.py

{common()}
* macro held in reset, which is sleep, with its clock stopped low
{host.sources()}

* operating point in sleep with the checkerboard stored
{nodesets(CHECKER)}

* one cell on its own, deselected, at the rail that the macro settles to
xcell bl blb wl q qb rail vdda 0 bitcell
vrail rail 0 {{vdda}}
vwl wl 0 0
vbl bl 0 {{vdda}}
vblb blb 0 {{vdda}}

* loop break: one storage node at a time is forced through a low resistance
vforceq forceq 0 0
rforceq forceq q 1e12
vforceqb forceqb 0 0
rforceqb forceqb qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
save v(xmac.vvdd) v(q) v(qb) v(supply)
op
let supply = v(supply)
let rail_v = v(xmac.vvdd)
set rail = $&rail_v
echo "rail_v = $rail"
alter vrail = $rail

alter rforceq = 1e-3
dc vforceq 0 $rail 0.01
wrdata vtc_right.txt v(qb)

alter rforceq = 1e12
alter rforceqb = 1e-3
dc vforceqb 0 $rail 0.01
wrdata vtc_left.txt v(q)
.endc
.end
"""
    (HERE / "hold_snm.sp").write_text(text)


def main():
    macro_bench()
    hold_snm_bench()


if __name__ == "__main__":
    main()
