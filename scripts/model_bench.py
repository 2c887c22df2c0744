#!/usr/bin/env python3
"""Block runs of one corner, the behavioural model on their figures, and the transistor read beside it.

Run by signoff as a command bench from the project root, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_VDDA set. With MODEL_REFERENCE=skip the whole-macro
read is left out, for the supply tables of `make characterise`.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "benches"))
import make_benches as benches  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
import op_check  # noqa: E402

MODEL = ROOT / "build" / "model" / "solsleepram_model"
FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
COLUMNS = 16
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def macro_netlist(names=("row_decoder.spice", "solsleepram.spice")):
    """The macro's hierarchy above its leaves; the leaves, the drawn column among them, come from the netlist."""
    text = []
    for name in names:
        for line in (ROOT / "spice" / name).read_text().splitlines():
            if not line.lower().startswith(".include"):
                text.append(line)
    return "\n".join(text)


def with_macro(deck):
    include = ".include $ROOT/spice/solsleepram.spice"
    if include not in deck:
        raise BenchError("the deck does not include the macro")
    return deck.replace(include, macro_netlist()).replace("$ROOT", str(ROOT))


def deck(title, body):
    return f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n\n{body}\n"


def read_path_deck():
    """Decoder and one drawn column with the other fifteen as loads: clock to sae, sae to dout, charge per cycle."""
    period, first = 5.0, 1.0
    edges = [first + period * k for k in range(8)]
    # cycles: idle, write 1, read, write 0, read, write 1, read, idle
    kinds = ["idle", "write", "read", "write", "read", "write", "read", "idle"]
    data = [None, 1, None, 0, None, 1, None, None]
    clock = ["0 0"]
    for edge in edges:
        clock.append(f"{edge - 0.05:.2f}n 0 {edge + 0.05:.2f}n {{vdd}} {edge + 2.45:.2f}n {{vdd}} {edge + 2.55:.2f}n 0")

    def steps(levels):
        """A PWL that takes each cycle's level 0.5 ns after the falling edge before it."""
        points, last = ["0 {}".format("{vdd}" if levels[0] else "0")], levels[0]
        for k in range(1, len(levels)):
            if levels[k] != last:
                at = edges[k - 1] + 3.0
                before, after = ("0", "{vdd}") if levels[k] else ("{vdd}", "0")
                points.append(f"{at - 0.05:.2f}n {before} {at + 0.05:.2f}n {after}")
                last = levels[k]
        return "pwl(" + " ".join(points) + ")"

    enable = [int(kind != "idle") for kind in kinds]
    write = [int(kind == "write") for kind in kinds]
    bit, level = [], 1
    for value in data:
        level = level if value is None else value
        bit.append(level)
    hold_from, hold_to = edges[-1] + 9.0, edges[-1] + 19.0
    stop = hold_to + 0.5

    # the first write and read are left out: the output latch starts where the operating point
    # left it, so the first read may or may not swing dout
    windows = {kind: [(edge, edge + period) for edge, k in list(zip(edges, kinds))[3:] if k == kind]
               for kind in ("read", "write")}
    windows["idle"] = [(edges[-1], edges[-1] + period)]
    charges = []
    for kind, spans in windows.items():
        for source in ("vdd", "vdda", "vddc", "vddac"):
            terms = []
            for index, (start, end) in enumerate(spans):
                name = f"q_{kind}_{source}_{index}"
                charges.append(f"meas tran {name} integ i({source}) from={start:.2f}n to={end:.2f}n")
                terms.append(name)
            charges.append(f"let q_{kind}_{source} = -({' + '.join(terms)}) / {len(terms)}")
        charges.append(f"let q_{kind}_vdd_fc = 1e15 * (q_{kind}_vdd + {COLUMNS} * q_{kind}_vddc)")
        charges.append(f"let q_{kind}_vdda_fc = 1e15 * (q_{kind}_vdda + {COLUMNS} * q_{kind}_vddac)")
    charges = "\n".join(charges)

    read0, read1 = edges[4], edges[6]
    body = f"""{benches.HEADER.replace('benches/make_benches.py', 'scripts/model_bench.py')}
{macro_netlist(["row_decoder.spice"])}

* the decoder's supplies, the column's own, and the next stage's
vdd vdd 0 {{vdd}}
vdda vdda 0 {{vdda}}
vddc vddc 0 {{vdd}}
vddac vddac 0 {{vdda}}
vsupply supply 0 {{vdd}}

* decoder and one column, the array rail at vdda and the wake level high as with the header closed
xrow clk a0 a0b a1 a1b a2 a2b a3 a3b en we web rdy sleep iso
+ lclk lclkb pre_b wen_b sae cut sleep_b vdda
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vdd 0 row_decoder
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d db sae cut sleep_b iso dout vddac vddac vddc 0 column
cwl wl0 0 2f

* word 0 of the other 15 columns on the wordline: their access devices as the fingers of one
* device on the 0 nodes, held by the pull-downs, and one on the 1 nodes; their wire from the
* column's extraction, 1.39 fF a column. Their bitlines stand on a source of their own, whose
* steady cell current is not the charge that those columns draw, so it is not counted
vstandin standin 0 {{vdda}}
xwordpass0 standin wl0 word0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
xwordhold0 word0 standin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=15 ad=2.32 as=2.32 pd=20.64 ps=20.64
xwordpass1 standin wl0 standin 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
cwlwire wl0 0 20.9f

* the other 15 columns' gates on the shared controls, each leaf transistor type as the fingers
* of one device with its source and drain at the rail it rests at, and their wires from the
* column's extraction
xsaetail 0 sae 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=15 ad=2.32 as=2.32 pd=20.64 ps=20.64
xsaelatchn 0 sae 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=25.2 nf=30 ad=3.654 as=3.898 pd=33.9 ps=36.16
xsaelatchp vdd sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12.6 nf=30 ad=1.827 as=1.949 pd=21.3 ps=22.72
xcutpass vdda cut vdda vdd sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=30 ad=4.35 as=4.64 pd=38.7 ps=41.28
xprecharge vdda pre_b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=30 ad=2.61 as=2.784 pd=26.7 ps=28.48
xprequal vdda pre_b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=15 ad=1.16 as=1.16 pd=12.64 ps=12.64
xwenp vdd wen_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=30 ad=4.35 as=4.64 pd=38.7 ps=41.28
xwenn 0 wen_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=30 ad=1.827 as=1.949 pd=21.3 ps=22.72
csaewires sae 0 29.6f
ccutwires cut 0 21.6f
cprewires pre_b 0 18.6f
cwenwires wen_b 0 27.5f

* clocks of the 23 input latches
xlclkn 0 lclk 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=9.66 nf=23 ad=1.462 as=1.462 pd=17.04 ps=17.04
xlclkp vdd lclk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9.66 nf=23 ad=1.462 as=1.462 pd=17.04 ps=17.04
xlclkbn 0 lclkb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=9.66 nf=23 ad=1.462 as=1.462 pd=17.04 ps=17.04
xlclkbp vdd lclkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9.66 nf=23 ad=1.462 as=1.462 pd=17.04 ps=17.04

* next stage on dout: a minimum inverter and 10 fF of wire
xnextp doutb dout supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnextn doutb dout 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cdout dout 0 10f

* word 0 starts at 0, so that the first write flips it; the other words alternate
.ic v(xcol.q0)=0
.nodeset v(xcol.qb0)={{vdda}}
.ic v(xcol.q1)=0 v(xcol.qb2)=0 v(xcol.q3)=0 v(xcol.qb4)=0 v(xcol.q5)=0 v(xcol.qb6)=0 v(xcol.q7)=0
.ic v(xcol.qb8)=0 v(xcol.q9)=0 v(xcol.qb10)=0 v(xcol.q11)=0 v(xcol.qb12)=0 v(xcol.q13)=0
.ic v(xcol.qb14)=0 v(xcol.q15)=0

* inputs as the latches pass them, word 0; the clock stops low after the last cycle
vclk clk_s 0 pwl({" ".join(clock)})
rclk clk_s clk 50
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
va0b a0b 0 {{vdd}}
va1b a1b 0 {{vdd}}
va2b a2b 0 {{vdd}}
va3b a3b 0 {{vdd}}
ven en_s 0 {steps(enable)}
ren en_s en 500
vwe we_s 0 {steps(write)}
rwe we_s we 500
vweb web_s 0 {steps([1 - w for w in write])}
rweb web_s web 500
vd d_s 0 {steps(bit)}
rd d_s d 500
vdb db_s 0 {steps([1 - b for b in bit])}
rdb db_s db 500
vrdy rdy 0 {{vdd}}
vsleep sleep 0 0
viso iso 0 0

.control
set num_threads=1
save v(clk) v(sae) v(dout) v(supply) i(vdd) i(vdda) i(vddc) i(vddac)
tran 10p {stop:.1f}n 0 20p
let supply = v(supply)[0]
let half = 0.5 * supply
let t_clk0 = -1
let t_sae0 = -1
let t_dout0 = -1
let t_clk1 = -1
let t_sae1 = -1
let t_dout1 = -1
meas tran t_clk0 when v(clk)=$&half rise=1 td={read0 - 0.5:.2f}n
meas tran t_sae0 when v(sae)=$&half rise=1 td={read0 - 0.5:.2f}n
meas tran t_dout0 when v(dout)=$&half fall=1 td={read0 - 0.5:.2f}n
meas tran t_clk1 when v(clk)=$&half rise=1 td={read1 - 0.5:.2f}n
meas tran t_sae1 when v(sae)=$&half rise=1 td={read1 - 0.5:.2f}n
meas tran t_dout1 when v(dout)=$&half rise=1 td={read1 - 0.5:.2f}n
let measured = (t_clk0 gt 0) * (t_sae0 gt t_clk0) * (t_dout0 gt t_sae0)
let measured = measured * (t_clk1 gt 0) * (t_sae1 gt t_clk1) * (t_dout1 gt t_sae1)
if measured = 0
  echo "sae or dout did not cross in a read: no figure stands"
  quit 1
end
meas tran dout_read0 find v(dout) at={read0 + 4.9:.2f}n
meas tran dout_read1 find v(dout) at={read1 + 4.9:.2f}n
let read_errors = (dout_read0 gt half) + (dout_read1 lt half)
let sae_ns = 1e9 * ((t_sae0 - t_clk0) + (t_sae1 - t_clk1)) / 2
let sense_fall_ns = 1e9 * (t_dout0 - t_sae0)
let sense_rise_ns = 1e9 * (t_dout1 - t_sae1)
{charges}
echo "read_errors = $&read_errors"
echo "period_ns = {period}"
{benches.echo(["sae_ns", "sense_rise_ns", "sense_fall_ns"] + [f"q_{kind}_{pin}_fc" for kind in ("read", "write", "idle") for pin in ("vdd", "vdda")])}
.endc
.end"""
    return deck("solsleepram model block run: decoder and one column, read path and charge per cycle", body)


def modes_deck():
    """The macro from its settled sleep operating point: sleep currents, wake, rail recovery, hold currents."""
    host = benches.Host()
    sleep_from, sleep_to = 1.0, 5.0
    wake_edge = 10.0
    flops = benches.held_start(host, benches.SLEEP)
    active = wake_edge + 2 * benches.PERIOD
    host.clock(wake_edge, 2)
    hold_from, hold_to = active + 5.0, active + 15.0
    stop = hold_to + 0.5
    recovered = 0.05
    body = f"""{benches.HEADER.replace('benches/make_benches.py', 'scripts/model_bench.py')}

{benches.common()}
* host: the sequencer held in sleep through the operating point; wake at the first edge, stop the
* clock low in the active state
{host.sources()}

* operating point in sleep with the checkerboard stored
{flops}
{benches.nodesets(benches.CHECKER)}

.control
{benches.CONTROL}
save v(supply) v(vdda) v(xmac.vvdd) v(xmac.xcol0.bl) v(xmac.xcol0.blb) v(xmac.sleep) i(vdda) i(vdd)
save {" ".join(f"v(xmac.xcol{b}.q{w})" for w in range(benches.WORDS) for b in range(benches.BITS))}
tran 20p {stop:.1f}n 0 100p
let supply = v(supply)[0]
let level = v(vdda)[0] - {recovered}
{benches.cell_checks(benches.CHECKER, 0.5, "pattern_errors_sleep")}
{benches.cell_checks(benches.CHECKER, hold_to, "pattern_errors_hold")}
let pattern_errors = pattern_errors_sleep + pattern_errors_hold
meas tran rail_sleep_v find v(xmac.vvdd) at={sleep_to:.3f}n
meas tran sleep_vdda avg i(vdda) from={sleep_from:.3f}n to={sleep_to:.3f}n
meas tran sleep_vdd avg i(vdd) from={sleep_from:.3f}n to={sleep_to:.3f}n
meas tran hold_vdda avg i(vdda) from={hold_from:.3f}n to={hold_to:.3f}n
meas tran hold_vdd avg i(vdd) from={hold_from:.3f}n to={hold_to:.3f}n
let i_sleep_vdda_na = -1e9 * sleep_vdda
let i_sleep_vdd_na = -1e9 * sleep_vdd
let i_hold_vdda_na = -1e9 * hold_vdda
let i_hold_vdd_na = -1e9 * hold_vdd

* recovery: from the edge that closes the header to the rail and column 0's bitlines all within
* 50 mV of vdda; a node that never fell below that level counts from the edge
let done = {wake_edge:.3f}e-9
foreach node xmac.vvdd xmac.xcol0.bl xmac.xcol0.blb
  let start_v = -1
  meas tran start_v find v($node) at={wake_edge:.3f}n
  if start_v lt 0
    echo "$node was not found at the wake edge: no figure stands"
    quit 1
  end
  if start_v lt level
    let t_back = -1
    meas tran t_back when v($node)=$&level rise=last from={wake_edge:.3f}n to={wake_edge + 10:.3f}n
    if t_back lt 0
      echo "$node did not recover within 10 ns of the wake edge: no figure stands"
      quit 1
    end
    if t_back gt done
      let done = t_back
    end
  end
end
let recovery_ns = 1e9 * (done - {wake_edge:.3f}e-9)
echo "pattern_errors = $&pattern_errors"
if pattern_errors = 0
{benches.echo(["rail_sleep_v", "recovery_ns", "i_sleep_vdd_na", "i_sleep_vdda_na", "i_hold_vdd_na", "i_hold_vdda_na"])}
end
.endc
.end"""
    return deck("solsleepram model block run: sleep, wake and hold of the macro", with_macro(body))


def reference_deck():
    """The whole-macro read bench, as the transistors' access time at this corner."""
    lines = (ROOT / "benches" / "read.sp").read_text().splitlines()
    return deck("solsleepram model reference: " + lines[0], with_macro("\n".join(lines[1:])))


def simulate(run, name, text):
    path = run / f"{name}.sp"
    path.write_text(text)
    log = run / f"{name}.log"
    with log.open("w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=run, stdout=out, stderr=subprocess.STDOUT).returncode
    figures = figures_of(log.read_text())
    if status != 0:
        raise BenchError(f"ngspice exited {status} on {name}.sp (see {log})")
    try:
        if op_check.fell_back(log):
            raise BenchError(f"the operating point of {name}.sp fell back to a transient (see {log})")
    except ValueError as error:
        raise BenchError(str(error)) from error
    return figures


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def error_pct(model, transistors):
    """The model's distance from the transistors, in % of the latter."""
    if transistors <= 0:
        raise BenchError(f"a transistor access time of {transistors} ns is not a time")
    return 100 * abs(model - transistors) / transistors


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


PARAMETERS = ["period_ns", "sae_ns", "sense_rise_ns", "sense_fall_ns", "recovery_ns",
              "q_read_vdd_fc", "q_read_vdda_fc", "q_write_vdd_fc", "q_write_vdda_fc", "q_idle_vdd_fc", "q_idle_vdda_fc",
              "i_hold_vdd_na", "i_hold_vdda_na", "i_sleep_vdd_na", "i_sleep_vdda_na"]
MODEL_FIGURES = ["access_rise_ns", "access_fall_ns", "access_ns", "wake_ns", "power_mw",
                 "hold_vdd_na", "hold_vdda_na", "sleep_vdd_na", "sleep_vdda_na", "sleep_ratio_pct"]


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd, vdda = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDA"])
    reference = os.environ.get("MODEL_REFERENCE", "run") != "skip"
    if not MODEL.exists():
        raise BenchError(f"{MODEL} is missing: run make model")
    (run / ".spiceinit").write_text(SPICEINIT)

    path = simulate(run, "read_path", read_path_deck())
    if need(path, ["read_errors"], "read_path")["read_errors"] != 0:
        raise BenchError("the read-path block run read a wrong bit")
    modes = simulate(run, "modes", modes_deck())
    if need(modes, ["pattern_errors"], "modes")["pattern_errors"] != 0:
        raise BenchError("a cell lost its data in the sleep and wake block run")
    parameters = need(path, PARAMETERS[:4] + PARAMETERS[5:11], "read_path")
    parameters.update(need(modes, ["recovery_ns"] + PARAMETERS[11:], "modes"))
    (run / "parameters.txt").write_text("".join(f"{name} {parameters[name]:.6g}\n" for name in PARAMETERS))

    result = subprocess.run([str(MODEL), f"+params={run / 'parameters.txt'}", f"+vdd={vdd}", f"+vdda={vdda}"],
                            cwd=run, capture_output=True, text=True)
    (run / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model exited {result.returncode}: {result.stderr.strip()}")
    model = need(figures_of(result.stdout), MODEL_FIGURES, "the model")

    figures = {name: model[name] for name in MODEL_FIGURES}
    figures["rail_sleep_v"] = modes["rail_sleep_v"]
    figures["recovery_ns"] = parameters["recovery_ns"]
    if reference:
        transistors = simulate(run, "reference", reference_deck())
        if need(transistors, ["read_errors"], "reference")["read_errors"] != 0:
            raise BenchError("the transistor read returned a wrong bit")
        transistor = need(transistors, ["access_ns"], "reference")["access_ns"]
        figures["transistor_access_ns"] = transistor
        figures["access_error_pct"] = error_pct(model["access_ns"], transistor)
    record = [f"corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}", f"vdd {vdd:g}", f"vdda {vdda:g}"]
    record += [f"{name} {value:.6g}" for name, value in figures.items()]
    (run / "model_figures.txt").write_text("\n".join(record) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
