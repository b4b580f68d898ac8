"""Supply power by block with TRACK low and high, from one transient.

Run by the sign-off tool as a command bench at the typical corner. The code is
trimmed first, as in the supply and temperature benches. The transient then
holds the state after DONE with TRACK low (search divider stopped, oscillator
off, counter cleared) and switches to the tracking state (oscillator running,
counter counting behind its open clock gate). The tracker's Verilated logic
draws no current in ngspice, so its power comes from the flow's power report
of the same logic and is added to the tracking state's total.
"""

import sys
from pathlib import Path

from . import blocks, flow, model, post, rcosc
from .measure import MeasureError, average, crossings
from .trim import Chain, SimulationError, environment, run, search
from .waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
COUNTER = ROOT / "circuit" / "sanderling_counter.spice"

# Every block has a supply of its own, so each one's current is read alone.
BLOCKS = ["reference", "dac", "mirror", "ring", "buffer", "divider", "counter", "rcosc", "control"]

TRACK_AT_S = 80e-9          # oscillator on and counter released
GATE_AT_S = 100e-9          # counter clock gate opened
LOW_WINDOW_S = (30e-9, 80e-9)
HIGH_WINDOW_S = (150e-9, 300e-9)
EDGE_S = 0.1e-9

DECK = """\
* tracker power by block
.include {header}
.include {netlist}
{counter}

{supplies}
IREF vdd_reference iref 20u
VEN en_src 0 {supply}
REN en_src en 50

* CODE, FROM THE LOGIC'S OUTPUT BUFFERS
{bits}

* ANALOG CHAIN, BLOCK BY BLOCK
XDAC vdd_dac 0 en iref b5 b4 b3 b2 b1 b0 iout sanderling_dac
XMIRROR vdd_mirror 0 en iout vbp vbn sanderling_mirror
XRING vdd_ring 0 en vbp vbn tap sanderling_ring
XBUFFER vdd_buffer 0 en tap clkout clkdiv sanderling_buffer
CLOAD clkout 0 50f

* SEARCH DIVIDER, STOPPED BY DONE
VDONE done_src 0 {supply}
XDONE done done_src vdd_control 0 sg13g2_buf_1
XDIVRESET div_reset_n done en vdd_divider 0 sg13g2_nor2b_1
XDIVIDER div div_n clkdiv div_n div_reset_n vdd_divider 0 sg13g2_dfrbp_1

* TRACKER CONTROLS, FROM THE LOGIC'S OUTPUT BUFFERS
VRCON rc_on_src 0 pwl(0 0 {track} 0 {track_edge} {supply})
XRCON rc_on rc_on_src vdd_control 0 sg13g2_buf_1
VCLR clr_src 0 pwl(0 0 {track} 0 {track_edge} {supply})
XCLR count_clr_n clr_src vdd_control 0 sg13g2_buf_1
VGATE gate_src 0 pwl(0 0 {gate} 0 {gate_edge} {supply})
XGATE count_gate gate_src vdd_control 0 sg13g2_buf_1

* OSCILLATOR AND COUNTER
XRCOSC vdd_rcosc 0 rc_on iref rcclk sanderling_rcosc
XRCIN rcclk_in rcclk vdd_control 0 sg13g2_buf_1
XCOUNTGATE count_clk clkdiv count_gate vdd_counter 0 sg13g2_lgcp_1
XCOUNTER vdd_counter 0 count_clk count_clr_n n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 sanderling_counter
XCWCOUNT count_clk 0 cparasitic c=2f

.ic v(xring.n2)=0
.tran 10p {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clkout) v(rc_on) v(count_gate) {currents}
run
wrdata power.dat v(clkout) v(rc_on) v(count_gate) {currents}
.endc
.end
"""


def currents():
    return [f"i(v{block})" for block in BLOCKS]


def deck(code, supply, header, netlist):
    if not 0 <= code <= 63:
        raise ValueError(f"code {code} is outside 0 to 63")
    supplies = "\n".join(f"V{block.upper()} vdd_{block} 0 {supply}" for block in BLOCKS)
    bits = []
    for bit in range(6):
        level = supply if code >> bit & 1 else 0
        bits.append(f"VB{bit} s{bit} 0 {level}\nXB{bit} b{bit} s{bit} vdd_control 0 sg13g2_buf_1")
    counter = COUNTER.read_text()
    return DECK.format(header=header, netlist=netlist, counter=counter, supplies=supplies, supply=supply,
                       bits="\n".join(bits), track=f"{TRACK_AT_S:g}", track_edge=f"{TRACK_AT_S + EDGE_S:g}",
                       gate=f"{GATE_AT_S:g}", gate_edge=f"{GATE_AT_S + EDGE_S:g}",
                       stop=f"{HIGH_WINDOW_S[1]:g}", currents=" ".join(currents()))


# PULSED TRACKING
PULSE_INTERVAL_S = 1e-3


def pulsed_power(low_w, high_w, pulse_s, interval_s=PULSE_INTERVAL_S):
    """Average power with TRACK high for pulse_s once every interval_s, from the two measured states."""
    if not 0 < pulse_s <= interval_s:
        raise ValueError(f"a pulse of {pulse_s} s does not fit an interval of {interval_s} s")
    if not 0 <= low_w <= high_w:
        raise ValueError(f"TRACK-low power {low_w} W must lie between 0 and the TRACK-high {high_w} W")
    return low_w + (high_w - low_w) * pulse_s / interval_s


def block_power(time, wave, supply, window):
    """Average power of each block over the window, in W."""
    return {block: supply * average(time, -wave[f"i(v{block})"], *window) for block in BLOCKS}


def table(folder, supply):
    """Power of every block with TRACK low and with the tracker counting, in W."""
    wave = read_wrdata(Path(folder) / "power.dat", ["v(clkout)", "v(rc_on)", "v(count_gate)", *currents()])
    time, half = wave["time"], supply / 2
    # The controls must have moved where the deck put them, or the windows read the wrong state.
    for name, at in (("v(rc_on)", TRACK_AT_S), ("v(count_gate)", GATE_AT_S)):
        edges = crossings(time, wave[name], half, "rise")
        if edges.size != 1 or not at < edges[0] < at + 1e-9:
            raise MeasureError(f"{name} rose at {edges * 1e9} ns, expected once just after {at * 1e9:g} ns")
    for start, stop in (LOW_WINDOW_S, HIGH_WINDOW_S):
        if crossings(time, wave["v(clkout)"], half, "rise", start, stop).size < 20:
            raise MeasureError(f"the clock does not run from {start * 1e9:g} to {stop * 1e9:g} ns")
    return block_power(time, wave, supply, LOW_WINDOW_S), block_power(time, wave, supply, HIGH_WINDOW_S)


def bench():
    folder, header, netlist, supply, temperature = environment()

    # TRIM
    chain = Chain(folder / "trim", header, netlist, supply, temperature, blocks.TABLE_RUN_S,
                  blocks.TABLE_OPENING_S, blocks.TABLE_CYCLES)
    code, trials = search(chain.frequency)
    for trial, found in trials:
        print(f"trial code {trial}: {found / 1e6:.2f} MHz")

    # TRANSIENT
    run(folder, "power", deck(code, supply, header, netlist))
    low, high = table(folder, supply)

    # OSCILLATOR, SETTLED
    # The TRACK-high window ends before the oscillator's local bias line has
    # settled (its first edge comes about 1 us after RC_ON), so its power is
    # read from its own run at the same corner, over whole periods.
    window_w = high["rcosc"]
    wave, found = rcosc.point(folder / "rcosc", header, netlist, supply, temperature)
    high["rcosc"] = supply * average(wave["time"], -wave["i(vdd)"], found["start"], found["stop"])

    # LOGIC, FROM THE FLOW
    logic_mw = flow.track_logic_power(folder / "flow")

    figures = {"code": code}
    for block in BLOCKS:
        figures[f"{block}_low_uw"] = 1e6 * low[block]
        figures[f"{block}_high_uw"] = 1e6 * high[block]
    figures["rcosc_window_uw"] = 1e6 * window_w
    figures["track_logic_uw"] = 1e3 * logic_mw
    figures["power_low_mw"] = 1e3 * sum(low.values())
    figures["power_mw"] = 1e3 * sum(high.values()) + logic_mw

    # PULSED, COMPUTED FROM BOTH STATES
    pulse = model.shortest_pulse_s(model.SLOWEST_OSCILLATOR_HZ)
    figures["pulse_us"] = 1e6 * pulse
    figures["pulsed_power_mw"] = pulsed_power(figures["power_low_mw"], figures["power_mw"], pulse)
    figures["pulsed_extra_uw"] = 1e3 * (figures["pulsed_power_mw"] - figures["power_low_mw"])
    return figures


def main():
    try:
        figures = bench()
    except (SimulationError, MeasureError, WaveformError, flow.FlowError) as error:
        print(f"track_power: {error}", file=sys.stderr)
        return 1
    post.show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
